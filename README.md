# mekringphase

mekringphase is an integer-N clock IP for the receive macro of a four-lane serial receiver on IHP SG13G2. A charge-pump PLL locks a three-stage differential HBT ring oscillator (0.9 to 1.2 GHz, 2.5 V) to a 37.5 MHz reference. Its first feedback divider is a three-stage single-ended CMOS ring on sg13_lv, injection-locked to the oscillator through the gate of its first NMOS. The ring divides by two, and its three nodes give six phases 60 degrees apart at 450 to 600 MHz, shared by the lanes. One small ring replaces a static divider and a separate phase generator.

```
            +-----+ up/dn +-------------+       +-------------+ vctrl +---------------+ outp/outn
 ref ------>| pfd |------>| charge_pump |------>| loop_filter |------>|  vco  2.5 V   |----+---------+
 37.5 MHz   +-----+       +-------------+       +-------------+       +---------------+    |         |
               ^ fb                                                        b4..b0          |         |
          +----------+  1.2 V  +----------+  sel=0   +--------------------------------+    |         |
          | tspc_div |<--------| cml_div2 |<---------| ilfd: /2 ring, trim, buffers   |<---+ inject  |
          | /6 /7 /8 |         |  /2, mux |<--------------------------------------------------------+
          +----------+         +----------+  sel=1 (band search)      t4..t0 |
                                                                              +--> ph0..ph5 to the lanes
          bias: ivco, icml, icp, vinj, vpre, the ring supply vddr, ok
```

| ratio code | N | oscillator | phases | feedback |
|---|---|---|---|---|
| 0 | 24 | 0.900 GHz | 450 MHz | 37.5 MHz |
| 1 | 28 | 1.050 GHz | 525 MHz | 37.5 MHz |
| 2 | 32 | 1.200 GHz | 600 MHz | 37.5 MHz |

## Results

Schematic figures (transistor netlists with estimated wire loads), from the runs named in the last column. Nothing is drawn yet.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| oscillator, lowest frequency over bands | 0.668 GHz | 0.560 GHz | 0.811 GHz | at most 0.9 GHz | vco bench, `signoff sim` at each corner |
| oscillator, highest frequency over bands | 1.695 GHz | 1.361 GHz | 2.113 GHz | at least 1.2 GHz | same |
| adjacent band overlap, worst pair | 10.4 % | 7.6 % | 13.9 % | at least 5 % | same |
| Kvco / f at band centres | 0.116 to 0.120 /V | 0.092 to 0.098 /V | 0.143 to 0.146 /V | printed | same |
| closed loop at N = 32: worst phase error, last ten reference cycles | 16.3 ps | 5.7 ps | 8.8 ps | at most 100 ps | loop bench (`benches/loop.tcl`) at each corner |
| count error over the last ten reference cycles | 0.003 | 0.004 | 0.002 | at most 1 cycle | same |
| phase error at the start | 2.36 ns | 2.33 ns | 2.38 ns | at least 1 ns | same |
| power at 1.2 GHz, lane loads on every phase | 12.6 mW | 11.7 mW | 13.9 mW | at most 24 mW (typical) | same |
| divider ring power at 600 MHz | 0.78 mW | 0.72 mW | 0.91 mW | stretch 0.8 mW (typical) | same |
| 100 ns slice of the whole deck | 83 s | 80 s | 102 s | under 30 min for 2 us | same, with five runs sharing the machine |
| bias start-up to ok, either supply order | 0.27 to 0.32 us | 0.47 to 0.55 us | 0.13 us | at most 1 us (own row) | bias start-up bench |

The loop bench picks its own codes at each corner (band 23, 29 and 15, trim 8, 2 and 16 at tt, slow and fast). The lock transient at the typical corner is in `doc/plots/lock_transient.png`, and the oscillator bands in `doc/plots/vco_bands.png`.

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs the benches at the typical, slow and fast corners and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| command | what it does |
|---|---|
| `make` | the closed-loop transistor bench at the typical corner |
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make vco` | the oscillator band bench at the typical corner |
| `make swap` | the behavioural loop, then one block at a time swapped for its transistor netlist (typical corner) |
| `make decks` | the block sweep decks in `benches/` (divider ring locking range against injected swing, trim codes, drift, phase spacing, divider ranges), typical corner |
| `make plots` | the PNG plots in `doc/` from the last loop and vco runs |

Tools: ngspice 45, OpenVAF, tclsh 8.6, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`, all present on the build machine; `.ci/run` installs the Debian packages it needs. The plots need Python 3 with matplotlib, which CI does not use.

## Files

| folder | contents |
|---|---|
| `ip/` | one transistor netlist a block (`bias`, `vco`, `ilfd`, `cml_div2`, `tspc_div`, `pfd`, `charge_pump`, `loop_filter`) and `pll_top.spice`, which wires them |
| `benches/` | the command benches (`vco.tcl`, `loop.tcl`), their measurement library in `benches/lib/`, and plain ngspice decks |
| `model/` | the Verilog-A oscillator and the behavioural cells of the loop model, and the swap study |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their cases and the planted faults |
| `doc/` | the datasheet, the design review, design notes and plots |
