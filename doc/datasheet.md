# mekringphase datasheet

mekringphase is an integer-N charge-pump PLL on IHP SG13G2 that gives six clock phases, 60 degrees apart, at 450 to 600 MHz for the four lanes of a serial receiver. A three-stage differential HBT ring oscillator runs at 0.9 to 1.2 GHz from 2.5 V. Its first feedback divider is a three-stage single-ended CMOS ring on sg13_lv, injection-locked through the gate of its first NMOS. It divides by two, and true and complement buffers on its three nodes give the six phases. An HBT CML divide-by-two and a TSPC counter (6, 7 or 8) close the loop to the 37.5 MHz reference.

Every figure below names its run and its source. Schematic figures are transistor netlists with estimated wire loads. The divider ring is drawn, and every bench that uses it simulates its extracted netlist (capacitance only). Model figures come from the loop model fitted to block decks at the same corner. No corner is signed off: the sign-off verdict is OPEN while the rows in `signoff/pending` stand, and a figure in bold misses its limit.

## Operating conditions

| parameter | value |
|---|---|
| vdd (sg13_lv) | 1.2 V within 5% |
| vddh (sg13_hv, npn13G2) | 2.5 V within 5% |
| temperature | -40 to 125 C |
| reference | 37.5 MHz, CMOS |
| ratio N | 24, 28, 32 for 0.9, 1.05, 1.2 GHz |
| corners simulated | tt (1.2 / 2.5 V, 27 C), slow (ss, wcs, 1.14 / 2.375 V, 125 C), fast (ff, bcs, 1.26 / 2.625 V, -40 C); none signed off yet |

At slow transistors and -40 C the drawn divider ring fails: its node slicers do not give a full swing, so the feedback pair and the six phases stop following the ring, and the trim search cannot succeed. The specification's ranges allow this crossing (ss with wcs passives, vdd 1.14 V, vddh 2.375 V), and no repair of the slicers is built yet (Corner crossings, section Drawn divider ring at slowcold; `crossings` in `signoff/pending`).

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
| rst | in | counter held while high; the first fb edge comes a full count after the first clock edge that follows release |
| m1, m0 | in | counter ratio 6, 7, 8 for 00, 01, 10 |
| b4..b0 | in | oscillator band, a higher code runs faster |
| t4..t0 | in | divider ring trim, a higher code runs slower |
| c3..c0 | in | pump current (code + 1) x 12.5 uA, 150 uA at code 11 |
| ph0..ph5 | out | the six phases, ph0 on node 1 |
| fb | out | feedback clock to the detector and the logic |
| wide | out | high for the next reference period after up or dn stayed high past the detector's sampling delay (threshold 0.45 ns of phase offset at tt in `benches/pfd_wide.sp`; the model bench's coarser offset walk reads 0.84 ns, and the two are not reconciled yet) |
| ok | out | bias core running (not a supply monitor) |
| vctrl | analog | control voltage, window 0.6 to 1.8 V |

## Results

Rows of the specification and the project's own rows. A row with no figure, or with a figure in bold, stands in `signoff/pending` with its reason.

The whole CI run of commit e93ce1e gave the ilfd margins, the oscillator bands and the rows of the bias cell and counter below again within 0.2 points of the runs named in their rows.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| oscillator lowest frequency | at most 0.9 GHz | 0.669 GHz | 0.560 GHz | 0.812 GHz | vco bench, schematic, commit 3af5cdc |
| oscillator highest frequency | at least 1.2 GHz | 1.694 GHz | 1.359 GHz | 2.112 GHz | same |
| adjacent band overlap | at least 5 % | 10.4 % | 7.6 % | 13.8 % | same |
| divider locking margin after trim, below and above 450, 525, 600 MHz | at least 4 % each side | 10.87, 10.41, 9.93 % below; 11.71, 11.54, 11.76 % above | 7.90, 8.66, 7.27 % below; 11.96, 10.42, 9.35 % above | 9.34, 11.50, 11.02 % below; 10.70, 10.72, 10.35 % above | ilfd bench, whole CI run of commit 8e0f807, extracted ring (each figure is the reach of the vctrl sweep, which stayed locked, so the locking range is wider) |
| trim codes picked by pll_ctrl's search, 450, 525, 600 MHz | | 16, 10, 6 | 8, 5, 1 | 25, 19, 13 | same |
| trim range beyond both rates | at least 5 % (drawn ring's own row) | 29.5 % | 6.9 % | 10.2 % | ring bench of the analog configuration, extracted, commit 21ef50a |
| phase spacing, ten mismatch samples | at most 12 degrees | **4.91 to 12.82 degrees** | | | phases bench, ten samples at tt in the whole CI run of commit 8e0f807, extracted ring |
| phase spacing, no mismatch | at most 12 degrees (own row at slow and fast) | 6.33 degrees | 10.63 degrees | 3.30 degrees | phases bench, tt by `signoff sim` at commit 18ca121, slow and fast in the same CI run |
| integrated jitter at the phases, 10 kHz to 15 MHz | at most 12 ps (stretch 9 ps) | 6.34 ps | | | noise bench, whole CI run of commit e93ce1e: an estimate from kicked sensitivities of the oscillator and the extracted divider ring, device noise from .noise at bias points over the cycle, pump and filter noise and the fitted loop at the pump table's codes (the noise budget note gives the shares at an earlier table, 5.80 ps) |
| reference spur, in lock | at most -35 dBc | -82.56 dBc | -63.76 dBc | -72.01 dBc | spur bench, whole CI run of commit e93ce1e: detector, pump, filter and bias schematic in lock, the vctrl ripple's harmonics through the oscillator's measured gain (schematic) |
| reference spur at vctrl 0.6 and 1.8 V | printed | -60.72, -57.36 dBc | -60.37, -51.78 dBc | -60.82, -60.39 dBc | same |
| bandwidth (open-loop unity-gain frequency), ratios 0, 1, 2 | 1.5 to 2.5 MHz | 1.954, 1.987, 1.962 MHz | 2.051, 2.078, 2.059 MHz | 1.676, 1.674, 1.675 MHz | model bench, model fitted to the blocks with the extracted ring, pump gain fitted within 0.1 ns of the zero-charge point, oscillator lag as a pole, whole CI run of commit e93ce1e |
| phase margin, ratios 0, 1, 2 | at least 55 degrees | 58.05, 57.96, 58.23 degrees | 56.88, 56.74, 56.97 degrees | 58.44, 58.57, 58.67 degrees | same |
| cold start to lock, every ratio and closing case | at most 40 us | 30.09 us | 30.31 us | 29.96 us | same; vctrl stays within 1.00 to 1.55 V in every cold start and closing case |
| pump charge over the programmed current at 1 ns, worst over vctrl 0.6, 1.2, 1.8 V and both sides | 0.85 to 1.15 | **0.679** | **0.519** | **0.628** | pump bench, whole CI run of commit e93ce1e, schematic, at the pump table's code (10, 13, 8) |
| pump charge within 0.1 ns of the zero-charge point, same | 0.9 to 1.1 | **0.807** | **0.729** | **0.653** | same |
| pump up against down current, vctrl 0.6 to 1.8 V | at most 2 % | 1.456 % | 1.908 % | 1.809 % | same |
| static phase offset, vctrl 0.6 to 1.8 V | within 10 ps | **41.1 ps** | **56.3 ps** | **67.9 ps** | same |
| model's pump gain, small-signal near lock and large-signal | printed | 1.067, 0.819 | 0.999, 0.764 | 0.989, 0.876 | model bench, same run |
| lock on transistors, worst phase error over the ten reference cycles after plants of 100 ps either way at the detector | at most 100 ps | 79.58 ps | 84.87 ps | 86.06 ps | loop bench, run T (every block on transistors, the divider ring extracted, two runs from lock), whole CI run of commit e93ce1e |
| oscillator cycles between the reference edges of those ten cycles, against 10 N | at most 1 cycle | 0.138 | 0.141 | 0.181 | same |
| each sign's first correction toward zero by at least a tenth, and the ten edges below the start | 1 | 1 | 1 | 1 | same |
| half-difference of the two signs at the last edge, share of the plant | at most 30 % | 11.53 % | 9.33 % | 14.76 % | same |
| first correction of the half-difference against the fitted runs' | within 10 % | 3.36 % | 3.72 % | 0.87 % | same |
| settling, worst error over the ten cycles before the last ten of 56 | at most 100 ps | 46.44 ps | 83.64 ps | 13.11 ps | loop bench, run S (model of the oscillator and dividers fitted at the corner with the extracted ring; detector, pump, filter and bias schematic), same run |
| start error of the settling run | at least 1 ns | 1.251 ns | 1.251 ns | 1.253 ns | same |
| model against transistors, half-difference of the two run T curves against that of the fitted runs from run T's state | at most 20 % | 4.27 % | 4.12 % | 1.89 % | loop bench, same run |
| power at 1.2 GHz, lane loads | at most 24 mW | 14.3 mW | 13.1 mW | 15.9 mW | loop bench, run T, same run |
| divider ring power at vddr | stretch 0.8 mW | 0.772 mW | 0.715 mW | 0.889 mW | same |
| bias start-up to ok, both supply orders | at most 1 us | 0.29 to 0.32 us | 0.51 to 0.56 us | 0.14 us | bias start-up bench, schematic, 1 us ramps, one supply 1 us after the other |
| worst HBT Vce in the bias cell, static | at most 1.5 V | 1.03 V | 0.99 V | 1.02 V | same, also at 125 C with 2.625 V |
| worst HBT Vce in the bias cell, during the ramps | at most 1.6 V | 1.11 V | 1.00 V | 1.12 V | same, 1 us ramps, one supply 1 us after the other |
| counter ratio at 1 GHz, and first edge after reset | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 | tspc_div_range bench, schematic |
| vctrl for 1.2 GHz with the band found at the other temperature extreme | 0.6 to 1.8 V | 1.476 V at 125 C, 0.885 V at -40 C | | | drift bench, typical process, schematic |
| divider ring still locked after the same change | locked | locked both ways | | | same |
| logic through the OpenROAD flow, violations after detailed routing | 0 | 0 | | | flow bench, `signoff sim` on commit ad2947a (the flow times its own slow and fast Liberty corners) |
| logic setup and hold slack, slow and fast, 5 % derate | at least 0 ns | setup 3.262 ns (slow), 4.795 ns (fast); hold 0.356 ns (slow), 0.116 ns (fast) | | | same |
| derate read back from the flow's timing | at least 5 % | 5 % | | | same |
| logic bench, failures and cases | 0, at least 6 | 0 of 23 | | | logic bench (Icarus) |
| output bits unknown after reset | 0 | 0 | | | same |

With slower ramps in which vddh rises with or after vdd, the bias cell's error amplifier xqs exceeds 1.6 V of collector-emitter voltage during the ramp (failing).

The loop, model, noise, spur and pump figures are from the whole CI run of commit e93ce1e (51.7 minutes on 8 cores, 215.3 core-minutes), whose loop bench took 10.6, 20.5 and 24.5 minutes wall at tt, slow and fast (26.5, 26.1 and 30.1 processor minutes), whose model bench took 7.3 to 8.0 processor minutes a corner and whose pump bench took 1.9 to 2.3. Fitted loop parameters at tt (model bench, same run): pump gain 1.067 within 0.1 ns of lock and 0.819 at large errors, oscillator lag 6.77 ns (8.28 ns at slow, 5.78 ns at fast). The loop bench's fitted runs draw 81 to 85 nA from vctrl to hold run T's start, worth 13 to 20 ps of static offset, whose origin is not found (pending as `loop_filter_leak`). The pump is the landed one: a cascoded pump was built and measured but not adopted (pump gain attempts).

## Control registers

pll_ctrl runs on the reference clock. Release pll_ctrl's reset, or restart it through CTRL, only once vdd and vddh are both within their 5 % range; ok does not show that the supplies are up. Writes take effect on the rising reference edge, and reg_rdata follows reg_addr one cycle later.

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0 | CTRL | 0 start, 1 auto_recal, 2 power_down | 0, 1, 0 | start restarts calibration and reads 0; auto_recal recalibrates on loss of lock; power_down turns everything off with vctrl preset |
| 1 | RATIO | 1:0 | 2 | ratio code; 3 is refused and the old value reads back; an accepted write restarts calibration |
| 2 | BAND | 7 override, 4:0 band | 0, 0 | the override skips the band search; reads the band in use |
| 3 | TRIM | 7 override, 4:0 trim | 0, 0 | the override skips the trim search and the ring check leaves it; reads the trim in use |
| 4 to 6 | TRIM_OFFSET0..2 | 7:0 signed | 0 | trim target 64 + offset counts, 1.56 % a step, for ratios 0, 1, 2 |
| 7 | PUMP | 7 override, 3:0 code | 0, 11 | the override replaces the table's code; reads the code in use |
| 8 | STATUS | 0 locked, 1 loss_of_lock, 2 cal_error, 3 busy, 7:4 state | | read only; writing bit 1 clears loss_of_lock |

The pump code comes from a table indexed by ratio and band, generated from the vco bench at the three corners so that the charge the pump delivers near lock times Kvco / f stays at 150 uA x 0.11 per volt (pump table note). At the tt and fast picks the residual is within 4.7 % (codes 13 and 9 or 10). At slow the code reaches 15, the top of its range, and the loop gain stays 11 to 14 % short. On the logic bench's typical-corner model the cold start locks at 30.1 us at every ratio.

## Power by block

Block figures come from each block's own testbench at the typical corner (schematic); the divider ring's from its design decks at commit ace26aa (ilfd design note). The whole-loop figure is from the loop bench at the typical corner.

| block | power | budget |
|---|---|---|
| vco | 5.2 mW from vddh, plus 0.25 mW of its reference current | 8 mW |
| cml_div2 | 2.24 mW (oscillator path), 1.73 mW (ring path) | 4 mW |
| ilfd ring | 0.74 mW at vddr (0.671 mA), 1.68 mW drawn from vddh through the vddr follower | 1.2 mW, stretch 0.8 mW |
| ilfd buffers and phase correction | 1.63 mW (1.36 mA from vdd) | 2 mW |
| charge_pump | 1.37 mW near lock at code 11 | 1.5 mW |
| bias | 1.56 mW without the ring's current | 1.5 mW |
| tspc_div | 0.039 mW at 300 MHz | 0.5 mW |
| pfd | 0.034 mW | 0.3 mW |
| pll_ctrl, routed | 1.65 mW at slow, 2.52 mW at fast, in lock (OpenSTA's vectorless estimate) | 0.2 mW |
| whole loop, lane loads on every phase | 14.3 mW (extracted ring, whole CI run of commit 8e0f807) | 24 mW |

The bias cell is about 60 uW over its budget (not measured again after its followers became hv NMOS). The ring's supply is made from vddh by a follower, so the ring costs about twice its own power at vddr. The pump and detector figures come from benches/pump_offset.sp at tt, the counter's from its range bench.

## Divider ring locking range against injection

On the schematic ring at trim code 6, typical corner (`make lock_sweep`, run of commit 7e0db80, locking range results page), the locking range grows about in proportion to the injected amplitude up to 0.2 V a side and then levels off near the oscillator's own swing of 0.29 V. The range runs from 647.6 to 739.2 MHz at 0.05 V, from 565.3 to 869.6 MHz at 0.2 V, and from 487.3 to 901.6 MHz at 0.45 V. The schematic has no wire loads, so it free-runs at 693.4 MHz at this code, and the range is centred there and not at 600 MHz. At 0.3 V the lower edge depends on how it is reached: 482.0 MHz held when reached in steps of about 5 %, but slipped after a single 8 % step from 524.3 MHz, and that sweep is recorded as a failure.

## Area

The divider ring with its trim bank, phase correction and buffers is drawn (`layout/ilfd.tcl`, built by `make layout`): 62,089 um2 by signoff (ilfd.area_um2 in the CI run of commit e2144a2; 215.7 by 284.9 um at commit 018951b), about a third of it empty. Its extracted wiring adds 17.6, 17.7 and 20.0 fF to the three ring nodes (ilfd layout note). The other blocks are not drawn.

pll_ctrl is routed by the stock OpenROAD flow (`tclsh flow/run.tcl`, the flow bench): 2,347 cells without fill covering 31,616 um2, in a core of 77,219 um2 and a die of 99,392 um2 (flow bench on commit ad2947a, pll_ctrl flow note).
