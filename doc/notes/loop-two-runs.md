# loop: the closed loop in two runs

The single closed run at N = 32, with every block on transistors, needs about 56 reference cycles to settle from a 1.25 ns start. On this machine it took 66.5 minutes at slow and 96.8 at typical, over the 30 minutes a corner that the specification allows. The loop bench (`benches/loop.tcl`) therefore takes the specification's two-run form: a settling run with the oscillator and dividers behavioural and fitted at the corner (run S), and ten reference cycles on transistors alone, started in lock (run T). Each figure that it prints names its run below.

## Codes and fits

The band and trim codes come from block-deck searches (`pll::search` on `pll::frequency`), and the pump code from the generated pump table at ratio 2. Two more block decks fit the model's oscillator and dividers at the same corner.

| deck | blocks | fitted |
|---|---|---|
| band search | vco, bias | band code |
| trim search | ilfd, bias, injection held at its bias | trim code, the ring's free-running frequency at that code |
| oscillator | vco, bias, vctrl forced through 1 kOhm | frequency at 0.6, 1.2 and 1.8 V at the band found, input capacitance at vctrl (ac, 1 MHz), and the frequency's lag behind a 60 mV step of vctrl at 1.2 V |
| chain | vco, bias, ilfd, cml_div2, tspc_div, pfd | divider delay with sel high, the ring's phase and the oscillator's frequency in lock at vctrl 0.15 V either side of the fitted lock point with sel low, and from them the locking half-range and the load factor |

The oscillator deck carries 45 fF on each output in place of the ring's injection input and cml_div2. With the real stages of the chain deck the oscillator runs 0.25 to 0.45% faster, and the three fitted frequencies are scaled by that ratio (`fit_vco_load_factor`). The preset vctrl of run T is where the loaded oscillator runs at 1.2 GHz, with the load ratio taken as linear in vctrl between the chain deck's two levels (`preset_vctrl_v`).

## Run S, settling

The loop model's preset deck (`loopmodel::step` with transistor cells) places the pfd, charge_pump, loop_filter and bias cells of the netlist in place of the behavioural detector, pump and filter. The oscillator and the divider ring are the model's Verilog-A blocks, and cml_div2 and tspc_div are its XSPICE gates and counter. ref and fb leave the event domain through a dac bridge at the corner's vdd and reach the detector through 200 Ohm and an sg13g2_buf_2 each. The bias outputs of the behavioural blocks are loaded with stand-ins, and vctrl carries the oscillator's measured input capacitance. The run takes 1e12 Ohm shunts, since the whole deck's 1e8 Ohm leaked the model's phase node and slowed the oscillator by about 10 kHz a cycle.

pre holds vctrl at the bias cell's vpre until 3 ns before the first reference edge, which is placed 1.25 ns ahead of a fb edge at the detector's inputs. A slice with the detector off gives the fb edge at the detector and the reference path's delay (bridge, 200 Ohm and buffer), and the reference source is placed by both. The run lasts 56.25 reference cycles; 50 left the typical corner above 100 ps in the window before the last ten. `settle_error_ps` (row `lock_settle`) is the worst error over the ten cycles before the last ten, and `start_error_ps` (row `lock_start`) the error at the first edge.

## Run T, ten cycles on transistors

Run T is the whole deck (`pll::deck`, every block on transistors, 14 ps steps) with pre low and an initial condition of the preset on vctrl and on the filter's C1 node. It is one ngspice run: it stops at the first fb edge after 12 ns, moves the reference so that its buffered edge leads the next fb edge by the plant, enables the detector 3 ns before that edge, and resumes for ten reference cycles and 2 ns. A run with no fb edge quits before it writes its wave file, and the bench then fails. Both ends of the plant are read at the detector's inputs (ref after its kit buffer, fb at the counter's output).

Run T runs twice from the same preset, with fb planted 100 ps late (`ten_plus`) and 100 ps early (`ten_minus`), each in a process of its own beside run S. The fitted runs below start from each one's head wave while it goes on ("loop: wall and processor time of the two-run bench"). The lock rows judge the planted reference edge and the ten after it.

| figure | row | meaning |
|---|---|---|
| lock_error_ps | lock, lock_typical | worst phase error over the ten edges after the planted one, either sign |
| count_error | lock_count | oscillator cycles between the planted reference edge and the tenth after it, against 320, the worse sign |
| correction_ok | lock_correction | 1 when each sign's first correction moves its error toward zero by at least a tenth of it without passing zero, and the ten edges after it stay below the start |
| end_error_pct | lock_end | half-difference of the two signs at the last edge, share of the 100 ps plant |
| power_mw, ilfd_ring_mw | power, ilfd_power | mean supply power and divider ring power over the ten cycles, mean of the two signs |
| ten_plus_start_error_ps, ten_minus_start_error_ps | | error at the planted edge |
| ten_plus_start_frequency_ppm, ten_minus_start_frequency_ppm | | the oscillator's rate from the first fb edge until the detector is enabled, against 1.2 GHz |
| ten_plus_enable_vctrl_v, ten_plus_enable_c1_v (and minus) | | vctrl and C1's voltage at the detector's enable |

The reasons for the two signs and for each figure's form are given in "loop: lock figures that passed a loop with its detector off".

## Agreement

A fitted run of run S's form runs from each run T's state at its detector's enable, over the same eleven reference edges, and plants run T's own start error at the detector's inputs.

- C1's initial condition and a current drawn from vctrl are fitted by the fitted run's slices, run with the detector off, until C1 is within 20 uV and vctrl within 50 uV of run T's at the enable (`fitted_plus_vctrl_miss_mv`, `fitted_plus_leak_na`). vctrl settles onto C1 through R1 within about 10 ns whatever its initial condition, and its drop below C1 is set by the current that the filter loses ("loop: the fitted runs could not take run T's vctrl from initial conditions").
- The filter nodes carry the 1e8 Ohm shunts of the whole deck, beside the run's own 1e12 Ohm.
- The Verilog-A oscillator takes a frequency offset (`f_offset`, 0 in the model bench) equal to run T's rate in its free window less the model's curve averaged over the same periods of run T's vctrl, so that its sag is not taken for an offset (`fitted_plus_f_offset_ppm`).
- The oscillator's frequency lags vctrl by a first-order `tau` (0 in the model bench), fitted on the oscillator deck from a 60 mV step of vctrl (`fit_vco_lag_ns`, "loop: the model's oscillator answered vctrl at once").

The half-difference of the two signs, hd(k) = (e+(k) - e-(k)) / 2, is the loop's response to the plant with the static offset and any drift cancelled, and the half-sum holds them. `step_error_pct` (row `agreement`) is the largest difference between run T's half-difference and the fitted runs', as a share of the plant. `correction_gap_pct` (row `lock_first_correction`) compares the first correction, 1 - hd(1) / hd(0), of run T with the fitted runs', relative to the fitted runs'. The half-sums are printed as the offset at the last edge (`ten_offset_ps`, `fitted_offset_ps`) and their slope over the ten edges as a rate (`ten_rate_ppm`, `fitted_rate_ppm`, oscillator slow negative).

## Results

All from `signoff sim signoff/mekringphase.toml loop --corner CORNER` on commit 1fcd5d1 (the later commits change no deck of this bench), one ngspice process a bench, the three corners side by side on this machine with other simulations beside them. Run T figures are from the schematic with the extracted divider ring of the sign-off configuration. Run S and the fitted runs are the model fitted to the same blocks, with the detector, pump, filter and bias on transistors. Every row of the bench is met at every corner (the rows held at tt alone are met there).

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band, trim, pump code | 23, 7, 13 | 29, 1, 15 | 15, 13, 9 | block decks |
| fit_vco_lag_ns | 6.781 | 8.327 | 5.747 | oscillator deck |
| preset_vctrl_v | 1.19202 | 1.25696 | 1.25172 | oscillator and chain decks |
| start_error_ps | 1251 | 1249 | 1251 | S |
| settle_error_ps | 42.83 | 73.09 | 14.18 | S |
| lock_error_ps | 68.81 | 81.27 | 82.05 | T |
| count_error | 0.1455 | 0.1402 | 0.17 | T |
| correction_ok | 1 | 1 | 1 | T |
| end_error_pct | 9.669 | 7.904 | 14.46 | T |
| power_mw | 14.4 | 13.16 | 15.98 | T |
| ilfd_ring_mw | 0.7721 | 0.7151 | 0.8891 | T |
| ten_plus_start_error_ps, ten_minus_start_error_ps | 104.8, -95.19 | 86.58, -113.3 | 104.6, -94.97 | T |
| ten_plus_start_frequency_ppm | -74.43 | -220.2 | -170.1 | T |
| ten_plus_enable_vctrl_v, ten_plus_enable_c1_v | 1.18977, 1.19168 | 1.25435, 1.25661 | 1.24952, 1.25132 | T |
| fitted_plus_f_offset_ppm | 105.5 | -78.6 | 88.54 | T's free window and the fitted curve |
| fitted_plus_leak_na, fitted_minus_leak_na | 80.4, 81.3 | 85.0, 84.5 | 84.8, 85.4 | fitted slices |
| ten_first_correction_pct, fitted_first_correction_pct | 32.43, 31.63 | 29.91, 30.98 | 28.24, 28.03 | T, fitted |
| correction_gap_pct | 2.501 | 3.454 | 0.7373 | T and fitted |
| step_error_pct | 2.819 | 4.049 | 2.126 | T and fitted |
| ten_offset_ps, fitted_offset_ps | -3.586, -2.122 | -17.71, -6.384 | 32.5, 30.51 | T, fitted |
| ten_rate_ppm, fitted_rate_ppm | 7.478, 10.41 | 27.06, -15.95 | -90.78, -73.63 | T, fitted |

The half-differences, run T against the fitted runs:

| edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, run T, hd (ps) | 99.99 | 67.57 | 34.25 | 11.31 | -0.77 | -6.74 | -9.32 | -10.26 | -10.37 | -10.10 | -9.67 |
| tt, fitted, hd (ps) | 99.65 | 68.12 | 34.14 | 14.13 | 0.59 | -5.85 | -9.97 | -10.69 | -10.25 | -9.83 | -9.97 |
| slow, run T, hd (ps) | 99.95 | 70.06 | 34.34 | 10.18 | -2.80 | -8.25 | -9.78 | -9.69 | -9.10 | -8.46 | -7.90 |
| slow, fitted, hd (ps) | 99.00 | 68.33 | 37.03 | 14.23 | -1.92 | -8.36 | -10.62 | -10.04 | -9.87 | -7.40 | -7.38 |
| fast, run T, hd (ps) | 99.79 | 71.61 | 44.82 | 25.76 | 11.10 | 1.08 | -6.19 | -10.31 | -13.16 | -13.91 | -14.46 |
| fast, fitted, hd (ps) | 100.04 | 72.00 | 45.48 | 23.64 | 9.51 | 0.14 | -5.97 | -10.31 | -12.59 | -13.49 | -14.15 |

At tt the bench before the oscillator's lag (commit 6fda071) gave the same run T figures, and fitted runs with a first correction of 37.34% against run T's 32.43% (`correction_gap_pct` 13.17, `step_error_pct` 4.195) and half-sums that ended at -14.28 ps against -3.59 ps ("loop: the model's oscillator answered vctrl at once", "loop: the fitted runs could not take run T's vctrl from initial conditions").

## Times

Wall and processor minutes of the same runs. With one ngspice process a bench the parts run one after the other, so the wall time is the sum of the parts.

| | tt | slow | fast |
|---|---|---|---|
| codes and fits, wall | 3.8 min | 4.3 min | 5.4 min |
| run S | 2.7 min | 2.7 min | 2.4 min |
| run T, plus | 7.9 min | 8.0 min | 9.8 min |
| run T, minus | 8.4 min | 8.4 min | 10.2 min |
| ngspice, every process | 20.1 min | 20.7 min | 25.4 min |
| processor, bench and its parts | 25.36 min | 26.25 min | 30.87 min |
| whole bench, wall | 25.5 min | 26.4 min | 31.0 min |

At tt the bench before this change (commit 60261d6, one run T with a 50 ps plant and one fitted run) took 15.69 processor minutes, 12.0 of them in ngspice, and 9.9 minutes wall with `SPICE_LANES=3`. Commit 6fda071 took 27.33 processor minutes and 11.1 minutes wall the same way. The second run T is most of the rise, about 8 to 10 minutes a corner. Each fitted run takes three slices of about 150 ns and its closed run, about 75 s a sign against about 30 s for the old single fitted run, and the slices were cut from 200 ns to 40 ns past the fb edge that they look for. No window of run T can be cut without losing one of the eleven judged edges or the free window that the rate offset is fitted in, and run S holds rows of its own.

At typical the whole deck stalled at 16.7, 20 and 25 ps steps in the bias core's xq1 (a NaN self-heating temperature at a start-up edge), and ran at 14 and 12.5 ps, so every corner runs at 14 ps.

## Run T out of lock with the oscillator fitted on estimated loads

In the first runs of the two-run form the oscillator was fitted on the 45 fF estimates alone, and run T's reference was placed 200 ps ahead of fb at its source. Run S then settled where the fitted oscillator gives 1.2 GHz, but the real ring and cml_div2 make the oscillator 0.31% (typical) and 0.45% (slow) faster at the same vctrl, so run T started out of lock. fb gained up to 100 ps a reference cycle, and at the end of the run the error had fallen only to 210 ps (typical) and 324 ps (slow), fb early. The reference's buffer also took 150 to 180 ps of the 200 ps start. The fix: the fit is scaled by the chain deck's load factor, the reference is placed after its buffer's delay, and the planted error is 50 ps.

## Its own stop read as a failed run

Run T pauses itself with ngspice's `stop when`, and ngspice then logs "condition met: stop" and "simulation interrupted". The bench's log check (`spice::run`) treated "simulation interrupted" as a failed run, so the first run T of each corner stopped the bench. Fix: `spice::run` drops a deck's own stop messages before it looks for errors, and an interruption with no stop condition before it still fails (tests/test_spice.tcl).

## Open

- The fitted run drives the detector through bridges and a kit buffer, with a 200 ps step cap (design review TS11).
- Where the 80 to 85 nA that run T's filter loses beyond the fitted deck's goes is not known ("loop: the fitted runs could not take run T's vctrl from initial conditions").
- The bench's processor time rose by about 10 minutes a corner with the second run T.
