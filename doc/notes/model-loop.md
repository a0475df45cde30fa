# model: the loop model and its rates

The loop model is an ngspice deck that `benches/lib/loopmodel.tcl` writes from a dict of fitted parameters. It holds the architecture's model of the loop (the architecture, Model and noise): a Verilog-A oscillator, a Verilog-A divider ring after Adler's equation, XSPICE dividers and detector, a behavioural pump, the fitted filter, and pll_ctrl through d_cosim and Verilator. It is a model and is never placed in a sign-off transistor testbench.

## Blocks

| block | model | parameters |
|---|---|---|
| vco | `model/vco_phase.va`: phase integrator, phase in cycles on a node. f(vctrl, band) is the quadratic through the band's three points at 0.6, 1.2 and 1.8 V and a straight line beyond them. b0 to b4 and en are logic inputs, and the phase stands still while en is low. | vco_f06, vco_f12, vco_f18 |
| ilfd | `model/ilfd_adler.va`: d phi / dt = f_free - f_lock sin(2 pi (phi - phi_vco / 2)), phase in cycles, with f_free from the trim inputs and f_lock = ring_lock_rel f_free while the oscillator runs (0 while it is off) | ring_f, ring_lock_rel |
| cml_div2 | toggle in the phase domain (below), selector as XSPICE gates | |
| tspc_div | XSPICE d_state counter by 6, 7 or 8 from m1 m0, held in reset by div_rst. As in the cell, the first cml_div2 edge after release is not counted, so the first rising output comes on edge M + 1. | div_delay_s (clock to output) |
| pfd | two XSPICE d_dff, reset through an AND of up and dn with a delay of pfd_reset_s and held clear while pfd_en is low. wide is up sampled pfd_wide_s after ref, or dn sampled pfd_wide_s after fb. | pfd_reset_s, pfd_wide_s |
| charge_pump | B source of (code + 1) x pump_unit_a, the large-signal fit, times the up or dn current's share of its value at 1.2 V, interpolated in vctrl from the fitted curve and held at its end values outside it. The static offset is a current mismatch over the reset pulse (model event stall note). While pre is high, (vpre - vctrl) / pre_r flows into vctrl. | pump_unit_a, pump_curve_v, pump_curve_up, pump_curve_dn, pump_offset_s, vpre, pre_r |
| loop_filter | R1 in series with C1, C2 in shunt | filter_r1, filter_c1, filter_c2 |
| bias | ok follows en after ok_s | ok_s |
| pll_ctrl | `rtl/pll_ctrl_cosim.sv` through d_cosim, built by `make model`, outputs 200 ps after the clock edge | |
| reference | XSPICE d_osc at f_ref | f_ref |

The reference is a digital clock because ngspice can drop the breakpoint at the end of a fast source edge, which moved some reference edges by 100 ps.

## Rates

The oscillator at 0.9 to 1.2 GHz and the ring at half of it never appear as waveforms. Each is a phase on a node, integrated with trapezoidal steps of at most 1 ns, which resolves the ring's tracking (a time constant near 2 ns). cml_div2 toggles once for every whole cycle of its input, so each Verilog-A block emits the square wave of half its own phase, with an edge at every whole cycle. That is exactly cml_div2's output for that input, with cml_div2's unknown start state. A block emits only while cml_div2 selects it (the oscillator while sel is high, the ring while it is low), because nothing else reads the square wave in the model, and the XSPICE gates make the selection. Each block bounds the time step so that a time point falls 1 ps after each of its emitted edges, since adc_bridge sees an edge only at the next time point.

| signal | carried as | rate |
|---|---|---|
| oscillator and ring phase | analog node, no edges | steps of at most 1 ns |
| ring's half phase, into cml_div2 | square wave, edges timed to 1 ps | f_vco / 4 (225 to 300 MHz in the closed loop), or half the free ring (225 to 360 MHz in the trim search) |
| oscillator's half phase, into cml_div2 | square wave, edges timed to 1 ps, only while sel is high | f_vco / 2 (up to 0.8 GHz in the band search and the ring check's direct window) |
| tspc_div, detector, pump switches, logic | XSPICE events | fb, f_ref |

The model is still the architecture's loop. The divider ratios count exactly, every cml_div2 edge is produced within 1 ps, the detector and pump act on the edge times, and the ring's locking, tracking pole and slipping (the runaway of the design review's DR5 outside its range) come from Adler's equation itself. What it leaves out is the waveform: the injection's amplitude is lumped into the fitted locking range, and the six phases are not produced.

## Procedures

| procedure | run | returns |
|---|---|---|
| `loopmodel::cold_start folder params ratio ?key value ...?` | from reset with vctrl at 0 V, RATIO written on the first reference edge after reset release, both searches by the logic, 60 us (keys run_time, release, ref_start) | time from reset release until locked is asserted with the phase error inside 100 ps for the rest of the run, in us. It is an error if that never happens or cal_error is asserted. |
| `loopmodel::closing folder params ratio early\|late ?key value ...?` | the cold start, then the same with the oscillator's phase advanced during the closing hold so that cml_div2's first edge after tspc_div's release comes 100 ps after it (early) or 100 ps before the next one (late) | time to lock as above |
| `loopmodel::step folder params band trim pump ratio start_error run_time` | preset codes, vctrl at vpre, pre released and the detector enabled 3 ns before a reference edge that leads a fb edge by start_error, for run_time after that edge | list of {reference edge time, phase error} in seconds, the time from that first edge and the error as fb minus ref |

Each writes its deck, log, events and a summary into the folder. The phase error is measured between the detector's inputs.

## Figures

All figures below are from the loop model, not from a schematic or layout. The parameters are the typical development set in `tests/cases/loopmodel/typical.tcl`, built from typical-corner schematic figures and not yet from the model bench's fits: bands rising geometrically from 0.72 to 1.584 GHz at 1.2 V over codes 0 to 31 with Kvco / f of 0.117 per volt, the ring from 0.72 to 0.45 GHz over trim codes 0 to 31 with ring_lock_rel 0.12, pump_unit_a 12.5 uA with a -10 ps offset and 0.3 to 2.1 V compliance, vpre 1.2 V through 5 kOhm, filter 20 kOhm, 24 pF and 0.5 pF, pfd_reset_s 200 ps, pfd_wide_s 1 ns, div_delay_s 300 ps and ok_s 0.3 us. The logic is rtl/pll_ctrl.sv with its interim pump table, which gives code 11 at every band. ngspice times are for one thread on a shared, heavily loaded machine.

### Cold start

| ratio | band | trim | pump | closing error | settled after closing | vctrl after closing | time to lock | ngspice |
|---|---|---|---|---|---|---|---|---|
| 0 | 9 | 31 | 11 | -3441 ps | 1.32 us | 1.057 to 1.200 V | 27.88 us | 24.6 s |
| 1 | 14 | 21 | 11 | -152 ps | 2.36 us | 1.197 to 1.525 V | 29.80 us | 11.6 s |
| 2 | 20 | 12 | 11 | -1492 ps | 0.81 us | 1.149 to 1.272 V | 29.80 us | 26.8 s |

Locked comes at the end of a 128-cycle window, so the time to lock moves in steps of 3.4 us. At ratio 0 the trim search ends on code 31 and skips its last compare window, which makes it 72 reference cycles shorter.

### Closing at ratio 0

Closing leaves cml_div2's first edge anywhere within one cml_div2 period (4.42 ns here) after tspc_div's release. The figures below come from the counter's earlier rule, whose first output came on the M-th edge, so the first detector edges ranged from -3.97 ns to +0.25 ns with this band residual. The counter now misses the first edge as the cell does, which moves the range one cml_div2 period later. On the model bench's fits at tt the two ends are +0.84 ns and +5.01 ns, against +4.72 ns for the late end on the cells (loop closing note).

| side | closing error | settled after closing | vctrl after closing | time to lock | ngspice (second run) |
|---|---|---|---|---|---|
| early | -3972 ps | 1.35 us | 1.040 to 1.200 V | 27.88 us | 18.2 s |
| late | +247 ps | 0.79 us | 1.017 to 1.205 V | 27.88 us | 19.6 s |

The two closing errors are 4.22 ns apart, one cml_div2 period less the two 100 ps margins, as the phase advance intends. vctrl stayed well inside the pump's compliance in both cases, with the loop closing at pump code 1 as it then did.

### Step response

Band 20, trim 8, pump code 10, ratio 2, 2.4 ns start error, 1.5 us (`loopmodel::step`, 0.74 s of ngspice).

| time after the first edge | 0 | 0.13 us | 0.24 us | 0.35 us | 0.56 us | 0.77 us | 0.99 us | 1.20 us | 1.41 us |
|---|---|---|---|---|---|---|---|---|---|
| phase error | 2389 ps | 272 ps | -117 ps | -184 ps | -138 ps | -79 ps | -44 ps | -25 ps | -16 ps |

The error stays inside 100 ps from 0.69 us on. Closed for 60 us from a 2.4 ns start at band 21, trim 13 and pump 11, the loop settles at -7.3 ps against the -10 ps offset of the parameters, which is the model's edge timing accuracy of a few picoseconds.

## Swap study

`model/swap.tcl` closes the transistor loop bench's deck on the port-compatible cells in `model/cells/` and swaps one block a step for its netlist in `ip/`. It calls the loop procedures itself, because the sign-off loop bench refuses behavioural cells. Its divider ring, `model/ilfd_wave.va`, takes the injected waveform instead of a phase: the product of the injection and sin(4 pi phi) averages to the same pull towards half the injected phase, and with no injection the ring runs free, which the bench's trim measurement needs. The swap cells of tspc_div and charge_pump are fixed at 8 and 150 uA.

## Open

The figures use the development parameters, not the fits, and the logic's interim pump table. ngspice has no count limit that stops a stalled transient, so a stall like the one in the model event stall note would hang a bench rather than fail it. d_cosim warns 3 to 7 times a run that XSPICE time is not ahead of the logic's own time after a rejected step. It reports no input in the past, and cold starts at four reference phases gave the same codes and lock times within 20 ns.
