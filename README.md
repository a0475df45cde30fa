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
          pll_ctrl (reference clock): sequencer, trim and band searches, pump table, closing, lock;
          reads fb, ok and the detector's wide, drives the enables, pre, sel, the counter's rst and the codes
```

| ratio code | N | oscillator | phases | feedback |
|---|---|---|---|---|
| 0 | 24 | 0.900 GHz | 450 MHz | 37.5 MHz |
| 1 | 28 | 1.050 GHz | 525 MHz | 37.5 MHz |
| 2 | 32 | 1.200 GHz | 600 MHz | 37.5 MHz |

## Results

Figures from the schematic (transistor netlists with estimated wire loads), from the extracted layout of the divider ring, which every bench that uses the ring simulates, or from the loop model fitted to them, each from the run named in the last column. A figure in bold misses its limit, and every such figure stands in `signoff/pending` with its reason.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| oscillator, lowest frequency over bands | 0.669 GHz | 0.560 GHz | 0.812 GHz | at most 0.9 GHz | vco bench, `signoff sim` at each corner, schematic |
| oscillator, highest frequency over bands | 1.694 GHz | 1.359 GHz | 2.112 GHz | at least 1.2 GHz | same |
| adjacent band overlap, worst pair | 10.4 % | 7.6 % | 13.8 % | at least 5 % | same |
| divider locking margin after the logic's trim search, worst of 450, 525 and 600 MHz | 9.93 % | 7.27 % | 9.34 % | at least 4 % each side | ilfd bench, whole CI run of commit 8e0f807, extracted ring |
| six phases at 600 MHz, worst gap error, ten mismatch samples | **12.82 degrees** (4.91 to 12.82) | | | at most 12 degrees | phases bench, same CI run, extracted ring |
| six phases at 600 MHz, no mismatch | 6.33 degrees | 10.63 degrees | 3.30 degrees | at most 12 degrees (own row) | same (tt by `signoff sim` at commit 18ca121) |
| integrated jitter at the phases, 10 kHz to 15 MHz | 6.34 ps | | | at most 12 ps (stretch 9 ps) | noise bench at tt, whole CI run of commit e93ce1e: an estimate from kicked sensitivities and device noise, not a simulation with noise (noise budget note; `doc/plots/phase_noise.png` still shows an earlier pump table) |
| reference spur at the oscillator, in lock and at vctrl 0.6 and 1.8 V | -82.6, -60.7, -57.4 dBc | -63.8, -60.4, -51.8 dBc | -72.0, -60.8, -60.4 dBc | at most -35 dBc (in lock) | spur bench, whole CI run of commit e93ce1e, schematic |
| divider ring trim range beyond both rates | 29.5 % | 6.9 % | 10.2 % | at least 5 % (drawn ring's row) | ring bench, analog configuration, extracted |
| Kvco / f over the bands | 0.115 to 0.120 /V | 0.090 to 0.097 /V | 0.142 to 0.147 /V | printed | same |
| closed loop at N = 32 on transistors: worst phase error over the ten reference cycles after plants of 100 ps either way at the detector | 79.6 ps | 84.9 ps | 86.1 ps | at most 100 ps | loop bench, run T, extracted ring, whole CI run of commit e93ce1e |
| count error over those ten cycles, between reference edges | 0.138 | 0.141 | 0.181 | at most 1 cycle | same |
| first correction toward zero by a tenth, both signs; half-difference at the last edge; first correction against the fitted runs' | 1; 11.5 %; 3.4 % | 1; 9.3 %; 3.7 % | 1; 14.8 %; 0.9 % | 1, at most 30 %, at most 10 % (own rows) | same |
| power at 1.2 GHz, lane loads on every phase | 14.3 mW | 13.1 mW | 15.9 mW | at most 24 mW (typical) | same |
| divider ring power at 600 MHz, at vddr | 0.772 mW | 0.715 mW | 0.889 mW | stretch 0.8 mW (typical) | same |
| settling from 1.25 ns: worst error over the ten cycles before the last ten of 56 | 46.4 ps | 83.6 ps | 13.1 ps | at most 100 ps (own row) | loop bench, run S: model of the oscillator and dividers fitted at the corner, the rest schematic |
| phase error at the start of the settling run | 1.251 ns | 1.251 ns | 1.253 ns | at least 1 ns | same |
| model against transistors, half-difference of the two run T curves against that of the fitted runs from their state | 4.27 % | 4.12 % | 1.89 % | at most 20 % | loop bench, run T against the fitted runs |
| loop bandwidth (open-loop unity-gain frequency), ratios 0, 1, 2 | 1.954, 1.987, 1.962 MHz | 2.051, 2.078, 2.059 MHz | 1.676, 1.674, 1.675 MHz | 1.5 to 2.5 MHz | model bench, whole CI run of commit e93ce1e, model fitted to the blocks with the extracted ring, pump gain fitted within 0.1 ns of lock, oscillator lag included |
| phase margin, ratios 0, 1, 2 | 58.1, 58.0, 58.2 deg | 56.9, 56.7, 57.0 deg | 58.4, 58.6, 58.7 deg | at least 55 deg | same |
| cold start to lock, every ratio and closing case | 30.09 us | 30.31 us | 29.96 us | at most 40 us | same |
| pump charge over the programmed current at 1 ns and within 0.1 ns of lock, worst over vctrl 0.6, 1.2 and 1.8 V | **0.679**, **0.807** | **0.519**, **0.729** | **0.628**, **0.653** | 0.85 to 1.15 and 0.9 to 1.1 (own rows) | pump bench, whole CI run of commit e93ce1e, schematic |
| pump up against down current over vctrl 0.6 to 1.8 V; static phase offset | 1.46 %; **41.1 ps** | 1.91 %; **56.3 ps** | 1.81 %; **67.9 ps** | at most 2 %; within 10 ps (own rows) | same |
| bias start-up to ok, either supply order | 0.29 to 0.32 us | 0.51 to 0.56 us | 0.14 us | at most 1 us (own row) | bias start-up bench, schematic, 1 us ramps, one supply 1 us after the other |
| worst HBT Vce in the bias cell, static and during the ramps | 1.03, 1.11 V | 0.99, 1.00 V | 1.02, 1.12 V | 1.5 and 1.6 V (own rows) | same, 1 us ramps, one supply 1 us after the other, also at 125 C with 2.625 V |
| counter, first edge after reset, ratios 6, 7, 8 | 6.0, 7.0, 8.0 periods | same | same | within 0.5 (own rows) | tspc_div_range bench, schematic |
| logic bench | 0 failures in 23 cases, no unknown output after reset | | | 0, at least 6, 0 | logic bench (Icarus) |
| logic through the OpenROAD flow: route violations, worst setup and hold slack at the slow and fast Liberty corners, derate read back | 0; 3.262 ns (slow); 0.116 ns (fast); 5 % | | | 0, at least 0 ns, at least 0 ns, at least 5 % | flow bench, `signoff sim` on commit ad2947a, and with the Gray crossing bound by one fb period after commit c339ddc (same slacks; the crossing has 5.317 ns of slack at slow) |
| vctrl for 1.2 GHz with the band found at the other temperature extreme | 1.476 V (hot), 0.885 V (cold) | | | 0.6 to 1.8 V (own row) | drift bench, typical process, schematic |

The loop, model, noise, spur and pump figures come from the whole CI run of commit e93ce1e, which gave SIGNOFF PASS for the drawn ring and SIGNOFF OPEN for the rest (46 of 50 rows, the four misses on the pending list, faults 3 of 3) in 51.7 minutes on 8 cores and 215.3 core-minutes of processor time, against the 100 core-minutes that a 2-core machine needs (pending as `ci_time`, note on CI processor time). The loop bench takes the specification's two-run form, since the single transistor run needed 66.5 to 96.8 minutes a corner: a settling run with the oscillator and dividers fitted at the corner (run S), and ten reference cycles with every block on transistors, started in lock with 100 ps planted either way at the detector's inputs (run T, two runs). In the CI run of commit e93ce1e it took 10.6, 20.5 and 24.5 minutes at tt, slow and fast (26.5, 26.1 and 30.1 processor minutes), against its limit of 95, with its parts beside it on the run's extra lanes while they were free. The lock transient of run S at the typical corner in that run is in `doc/plots/lock_transient.png`, and the oscillator bands in `doc/plots/vco_bands.png`.

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs the benches at the typical, slow and fast corners and holds every figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

| command | what it does |
|---|---|
| `make` | the loop bench (settling run and ten transistor cycles) at the typical corner |
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, one bench a core on three quarters of the cores (`nproc`), then prints `signoff/pending` |
| `make vco` | the oscillator band bench at the typical corner |
| `make model` | the Verilog-A models and the logic's d_cosim library |
| `make logic` | the logic bench and the reset test |
| `make lint` | Verilator lint and a Yosys synthesis of `pll_ctrl` |
| `make drift` | the drift bench, once, at -40 and 125 C |
| `make crossings` | every block's shortest bench at the crossing corners, recorded in `doc/crossings.md` |
| `make closing` | the transistor loop closed at ratio 0 from the widest closing error (SIDE=late or early), outside CI |
| `make swap` | the behavioural loop, then one block at a time swapped for its transistor netlist (typical corner) |
| `make decks` | the block sweep decks in `benches/`, typical corner |
| `make flow` | the logic through the stock OpenROAD flow (the flow bench's script), into `build/flow` |
| `make lock_sweep` | the divider ring's locking range against the injected amplitude, schematic, typical corner, recorded in `doc/results/lock_sweep.md` |
| `make plots` | the PNG plots in `doc/` from the last loop (settling run) and vco runs |

`rtl/pump_table.svh` is generated by `tools/pump_table.tcl` from the vco bench's band tables at the three corners in `doc/results/`.

Tools: ngspice 45, OpenVAF, Verilator, Icarus Verilog, tclsh 8.6, Python 3, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it needs and prints the processor time of the whole run. Every bench runs one ngspice process at a time and prints its processor time (`processor_min`). `make test` keeps a quarter of the cores as extra lanes for the loop bench's parts and runs signoff on the rest (note on CI processor time). `SPICE_LANES=N` lets a bench started by hand run up to N decks at once, and CI never sets it. The plots need matplotlib, which CI does not use.

## Files

| folder | contents |
|---|---|
| `ip/` | one transistor netlist a block (`bias`, `vco`, `ilfd`, `cml_div2`, `tspc_div`, `pfd`, `charge_pump`, `loop_filter`) and `pll_top.spice`, which wires them |
| `rtl/` | `pll_ctrl`, its d_cosim wrapper and the generated pump table |
| `benches/` | the command benches (`vco.tcl`, `loop.tcl`, `model.tcl`, `drift.tcl`, `logic/`), their library in `benches/lib/` (measurements, fits, the loop model), and plain ngspice decks |
| `model/` | the Verilog-A oscillator and divider ring of the loop model, the behavioural cells of the swap study |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their cases and the planted faults |
| `doc/` | the datasheet, the design review, design notes, attempts on unmet rows, the crossings, result tables and plots |
