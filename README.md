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

RESULTS_TABLE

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
