# loop: the closed loop in two runs

The closed loop at N = 32 can run as two decks in place of the single run with every block on transistors. That single run needs about 56 reference cycles to settle from a 1.25 ns start, which takes 66 minutes at slow and about 110 at typical on this machine. The two-run bench (`benches/loop_split.tcl`) takes the environment of the loop bench and prints name = value figures. It is a prototype and is not in the sign-off configuration.

Run S settles the loop with the detector, charge pump, loop filter and bias cell on transistors and the oscillator and dividers behavioural. Run T then runs every block on transistors for 12 reference cycles, started in lock at the vctrl where run S settled.

## Codes and fits

The band and trim codes come from the loop bench's block-deck searches (`pll::search` on `pll::frequency`), and the pump code from the generated pump table at ratio 2. Two more block decks fit the model's oscillator and dividers at the same corner.

| deck | blocks | fitted |
|---|---|---|
| band search | vco, bias | band code |
| trim search | ilfd, bias, injection held at its bias | trim code, the ring's free-running frequency at that code |
| oscillator | vco, bias, vctrl forced through 1 kOhm | frequency at 0.6, 1.2 and 1.8 V at the band found, input capacitance at vctrl (ac, 1 MHz) |
| chain | vco, bias, ilfd, cml_div2, tspc_div, pfd | divider delay with sel high, the ring's phase and the oscillator's frequency in lock at vctrl 0.15 V either side of the fitted lock point with sel low, and from them the locking half-range and the load factor |

The oscillator deck carries 45 fF on each output in place of the ring's injection input and cml_div2. With the real stages of the chain deck the oscillator runs 0.32% faster at typical, and the three fitted frequencies are scaled by that ratio (`fit_vco_load_factor`). Neither code changes in either run, so every entry of the model's band and trim tables holds the values fitted at the codes found.

## Run S, settling

The loop model's preset deck (`loopmodel::step` with transistor cells) places the pfd, charge_pump, loop_filter and bias cells of the netlist in place of the behavioural detector, pump and filter. The oscillator and the divider ring are the model's Verilog-A blocks, and cml_div2 and tspc_div are its XSPICE gates and counter. ref and fb leave the event domain through a dac bridge at the corner's vdd and reach the detector through 200 Ohm and an sg13g2_buf_2 each, the path that the reference takes on the loop bench. pre, pfd_en and en enter through sg13g2_buf_1 cells. The bias outputs of the behavioural blocks are loaded with a diode-connected HBT (ivco), an HV nMOS diode (icml), 1.1 kOhm with 2 pF (vddr) and 50 fF (vinj). vctrl carries the oscillator's measured input capacitance, and every net carries the top level's wire estimate.

pre holds vctrl at the bias cell's vpre until 3 ns before the first reference edge. That edge is placed 1.25 ns ahead of a fb edge found in a 200 ns slice with the detector off, and the run lasts 56.25 reference cycles after it. The phase error is read at the detector's inputs. The settling figure is the worst error over the ten cycles before the last ten, and the settled vctrl is the mean over the last ten.

The loop model with every block behavioural runs from the same codes, fits and start, and `step_error_pct` is the largest difference of the two phase-error curves at the event-domain edges, as a share of the start error. Its detector, pump and filter entries come from a model bench parameter file of the same corner (`MODEL_PARAMETERS`), and without that file the comparison is not run.

The model's oscillator and ring hold their phase in whole cycles on a node. With the whole deck's 1e8 Ohm shunts on every node, that node leaked enough to slow the oscillator by about 10 kHz a cycle, and run S drifted away from lock after its 13th reference cycle (typical, band 23, pump code 5, before the fix). Without shunts the bias cell found no operating point. Run S therefore takes 1e12 Ohm, which moves the oscillator by 1 Hz a cycle.

## Run T, ten cycles on transistors

Run T is the loop bench's whole deck (`pll::deck`, every block on transistors) with pre low and an initial condition of run S's settled vctrl on vctrl and on the filter's C1 node (`xfilter.c1_top`). A 70 ns slice of the same deck with the detector off finds the first fb edge after 40 ns and the delay of the reference's buffer, from a reference edge at 10 ns. The reference is placed so that its buffered edge leads that fb edge by 200 ps, the detector is enabled 3 ns before it, and the run lasts 12.25 reference cycles.

| figure | meaning |
|---|---|
| lock_error_ps | worst phase error over the last ten reference cycles |
| count_error | oscillator cycles over the last ten reference cycles against 320 |
| correction_ok | 1 when the second error lies closer to zero than the start error on its own side, and the worst of the last ten lies below the start error |
| ten_start_error_ps | phase error at the first reference edge (positive: fb late) |
| power_mw, ilfd_ring_mw | mean supply power and divider ring power over the last ten cycles |

## Results

Run T figures are from the schematic. Run S figures are from the model plus schematic, with the oscillator and dividers behavioural and fitted at the corner, and the fits are from block decks on the schematic. The table gives the second run of the bench at each corner, with the load factor.

| figure | tt | slow | run |
|---|---|---|---|
| band, trim, pump code | 23, 8, 10 | 29, 2, 13 | block decks |
| oscillator at 0.6, 1.2, 1.8 V, before the load factor | 1.1252, 1.1984, 1.2888 GHz | 1.1322, 1.1900, 1.2593 GHz | oscillator deck |
| load factor | 1.00313 | 1.00453 | chain deck |
| ring free-running, locking half-range | 0.6025 GHz, 0.331 | 0.6062 GHz, 0.302 | trim search, chain deck |
| divider delay | 664.7 ps | 899.0 ps | chain deck |
| oscillator input capacitance | 117.5 fF | 118.4 fF | oscillator deck |
| start_error_ps | 1276 | 1281 | S |
| settle_error_ps | 86.2 | 33.1 | S |
| worst error over the last ten | 57.3 ps | 22.4 ps | S |
| settled vctrl | 1.1835 V | 1.2441 V | S |
| step_error_pct | 7.3 | not run | S and model |
| lock_error_ps | 45.6 | 69.9 | T |
| count_error | 0.149 | 0.167 | T |
| ten_start_error_ps | 200.3 | 200.2 | T |
| correction_ok | 1 | 1 | T |
| power_mw | 12.56 | 11.74 | T |
| ilfd_ring_mw | 0.779 | 0.714 | T |

In run T at slow the error crosses zero at the fourth reference edge and stays near 70 ps with fb early over the last ten, where the loop's slow mode is still recovering. At typical the step_error_pct comparison took the detector, pump and filter entries of the model bench's typical run. No model bench run has finished at slow, so that comparison was not run there.

## Times

Each corner ran once on this machine, with both corners and other simulations sharing it.

| part | tt | slow |
|---|---|---|
| codes and fits (all ngspice) | 5.8 min | 5.3 min |
| run S (wall, nearly all ngspice) | 4.9 min | 4.8 min |
| model from the same start | 0.4 s | not run |
| run T, ngspice | 27.6 min | 15.2 min |
| run T, wall | 27.7 min | 15.2 min |
| whole bench, wall | 38.4 min | 25.2 min |

At typical the whole deck stalls at a 16.7 ps step with band 23 and trim 8 (loop runtime note), so run T's slice and closed run fell back to 10 ps there.

## Run T out of lock with the oscillator fitted on estimated loads

In the first runs of the bench the oscillator was fitted on the 45 fF estimates alone, and run T's reference was placed 200 ps ahead of fb at its source. Run S then settled where the fitted oscillator gives 1.2 GHz, but with the real ring and cml_div2 on its outputs (chain deck) the oscillator runs 0.31% (typical) and 0.45% (slow) faster at the same vctrl, so run T started out of lock. fb gained up to 100 ps a reference cycle on the reference, the error peaked at the seventh reference edge, and at the end of the run it had fallen only to 210 ps (typical) and 324 ps (slow), fb early. The reference's buffer also took 150 to 180 ps of the 200 ps start. The bench now scales the fit by the chain deck's load factor and places the reference after its buffer delay, which it measures in the slice. The results above are from the bench in that form.

| corner | run | settled vctrl | ten_start_error_ps | lock_error_ps | count_error | correction_ok |
|---|---|---|---|---|---|---|
| tt | S and T, first runs, schematic | 1.2112 V | 52.4 | 253.4 | 0.087 | 0 |
| slow | S and T, first runs, schematic | 1.2950 V | 23.2 | 378.3 | 0.106 | 0 |

## Before sign-off

The bench is not yet a replacement for the single run in sign-off:

- The comparison with the model reads the detector, pump and filter entries from a model bench parameter file. Benches share no results, so the pump, detector and filter decks of the model bench must become procedures that this bench calls at its own corner, or the comparison must move to the model bench.
- The sign-off configuration still names the loop bench for the rows lock, lock_typical, lock_count, lock_start, lock_settle, agreement and power. The configuration must point these rows at the two-run bench, with figure names that say which run made them, and its time limit must be set from these times.
- At typical the bench takes 38.4 minutes, over the 30 a corner, because run T falls back to 10 ps there. Run T must run at 16.7 ps at typical, or be cut, before the bench fits its time.
- The fast corner has not been run, and each corner has run once.
- Run S has one solver set. A stall there is an error, with no retry as in `pll::simulate`.
- The fb buffer of run S stands in for tspc_div's output stage driving the detector. Its delay is matched by the reference's buffer, so the phase error at the detector is not shifted, but the edge shape at fb is a kit buffer's.
