# mekringphase datasheet

mekringphase is an integer-N charge-pump PLL on IHP SG13G2 that gives six clock phases, 60 degrees apart, at 450 to 600 MHz for the four lanes of a serial receiver. A three-stage differential HBT ring oscillator runs at 0.9 to 1.2 GHz from 2.5 V. Its first feedback divider is a three-stage single-ended CMOS ring on sg13_lv, injection-locked through the gate of its first NMOS. It divides by two, and true and complement buffers on its three nodes give the six phases. An HBT CML divide-by-two and a TSPC counter (6, 7 or 8) close the loop to the 37.5 MHz reference.

Every figure below names its run and its source. Schematic figures are transistor netlists with estimated wire loads. Nothing is drawn or extracted yet.

## Operating conditions

| parameter | value |
|---|---|
| vdd (sg13_lv) | 1.2 V within 5% |
| vddh (sg13_hv, npn13G2) | 2.5 V within 5% |
| temperature | -40 to 125 C |
| reference | 37.5 MHz, CMOS |
| ratio N | 24, 28, 32 for 0.9, 1.05, 1.2 GHz |
| corners signed off | tt (1.2 / 2.5 V, 27 C), slow (ss, wcs, 1.14 / 2.375 V, 125 C), fast (ff, bcs, 1.26 / 2.625 V, -40 C) |

## Ports of pll_top

| port | direction | function |
|---|---|---|
| vddh, vdd, gnd | supply | 2.5 V, 1.2 V, common ground |
| ref | in | reference clock |
| en | in | bias, divider ring and buffers on |
| vco_en | in | oscillator on |
| pfd_en | in | detector enabled; low holds up and dn low |
| pre | in | pump buffer drives vctrl to vpre |
| sel | in | cml_div2 input: 0 the divider ring, 1 the oscillator (band search) |
| m1, m0 | in | counter ratio 6, 7, 8 for 00, 01, 10 |
| b4..b0 | in | oscillator band, a higher code runs faster |
| t4..t0 | in | divider ring trim, a higher code runs slower |
| c3..c0 | in | pump current (code + 1) x 25 uA |
| ph0..ph5 | out | the six phases, ph0 on node 1 |
| fb | out | feedback clock to the detector and the logic |
| ok | out | bias up |
| vctrl | analog | control voltage, window 0.6 to 1.8 V |

## Results

Rows of the specification. Figures are from the schematic, runs as named. A row with no figure stands in `signoff/pending` with its reason.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| oscillator lowest frequency | at most 0.9 GHz | 0.668 GHz | 0.560 GHz | 0.811 GHz | vco bench |
| oscillator highest frequency | at least 1.2 GHz | 1.695 GHz | 1.361 GHz | 2.113 GHz | vco bench |
| adjacent band overlap | at least 5 % | 10.4 % | 7.6 % | 13.9 % | vco bench |
| divider locking margin after trim | at least 4 % each side | not measured | not measured | not measured | ilfd bench not built |
| phase spacing, mismatch | at most 12 degrees | 22.1 degrees systematic, no mismatch | not measured | not measured | `benches/ilfd_phase_spacing.sp`, 0.4 V injected |
| integrated jitter | at most 12 ps (stretch 9 ps) | not estimated | | | noise budget not built |
| reference spur | at most -35 dBc | not measured | | | spur bench not built |
| bandwidth, phase margin | 1.5 to 2.5 MHz, at least 55 degrees | 2.08 MHz, 64 degrees (hand calculation) | 1.69 MHz, 65 degrees | 2.54 MHz, 62 degrees | measured Kvco and pump current in L(s); model not built |
| cold start to lock | at most 40 us | not measured | | | model and logic not built |
| lock on transistors, worst phase error | at most 100 ps | 16.3 ps | 5.7 ps | 8.8 ps | loop bench |
| count error | at most 1 cycle | 0.003 | 0.004 | 0.002 | loop bench |
| start error | at least 1 ns | 2.36 ns | 2.33 ns | 2.38 ns | loop bench |
| model against transistors | at most 20 % | not measured | | | model not built |
| power at 1.2 GHz, lane loads | at most 24 mW | 12.6 mW | 11.7 mW | 13.9 mW | loop bench |
| divider ring power | stretch 0.8 mW | 0.78 mW | 0.72 mW | 0.91 mW | loop bench |

The project's own rows add the bias start-up (ok within 1 us of the later supply, every output within 2% within 1 us, both supply orders) and the counter ratios at 1 GHz, at every corner.

## Power by block

Block figures come from each block's own testbench at the typical corner (schematic). The whole-loop figure is from the loop bench at the typical corner.

| block | power | budget |
|---|---|---|
| vco | 5.2 mW from vddh, plus 0.25 mW of its reference current | 8 mW |
| cml_div2 | 2.24 mW (oscillator path), 1.73 mW (ring path) | 4 mW |
| ilfd ring | 0.78 mW at vddr (1.65 mW drawn from vddh through the vddr follower) | 1.2 mW, stretch 0.8 mW |
| ilfd buffers | 0.84 mW | 1.5 mW |
| charge_pump | 1.32 mW | 1.5 mW |
| bias | 1.56 mW without the ring's current | 1.5 mW |
| tspc_div | 0.04 mW at 300 MHz | 0.5 mW |
| pfd | 0.02 mW | 0.3 mW |
| whole loop, lane loads on every phase | 12.6 mW | 24 mW |

The bias cell is about 60 uW over its budget. The ring's supply is made from vddh by an emitter follower, so the ring costs about twice its own power at vddr.

## Area

No block is drawn yet, so no area is given.
