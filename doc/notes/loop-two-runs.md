# loop: the closed loop in two runs

The single closed run at N = 32, with every block on transistors, needs about 56 reference cycles to settle from a 1.25 ns start. On this machine it took 66.5 minutes at slow and 96.8 at typical, over the 30 minutes a corner that the specification allows. The loop bench (`benches/loop.tcl`) therefore takes the specification's two-run form: a settling run with the oscillator and dividers behavioural and fitted at the corner (run S), and ten reference cycles on transistors alone, started in lock (run T). Each figure that it prints names its run below.

## Codes and fits

The band and trim codes come from block-deck searches (`pll::search` on `pll::frequency`), and the pump code from the generated pump table at ratio 2. Two more block decks fit the model's oscillator and dividers at the same corner.

| deck | blocks | fitted |
|---|---|---|
| band search | vco, bias | band code |
| trim search | ilfd, bias, injection held at its bias | trim code, the ring's free-running frequency at that code |
| oscillator | vco, bias, vctrl forced through 1 kOhm | frequency at 0.6, 1.2 and 1.8 V at the band found, input capacitance at vctrl (ac, 1 MHz) |
| chain | vco, bias, ilfd, cml_div2, tspc_div, pfd | divider delay with sel high, the ring's phase and the oscillator's frequency in lock at vctrl 0.15 V either side of the fitted lock point with sel low, and from them the locking half-range and the load factor |

The oscillator deck carries 45 fF on each output in place of the ring's injection input and cml_div2. With the real stages of the chain deck the oscillator runs 0.25 to 0.45% faster, and the three fitted frequencies are scaled by that ratio (`fit_vco_load_factor`). The preset vctrl of run T is where the loaded oscillator runs at 1.2 GHz, with the load ratio taken as linear in vctrl between the chain deck's two levels (`preset_vctrl_v`).

## Run S, settling

The loop model's preset deck (`loopmodel::step` with transistor cells) places the pfd, charge_pump, loop_filter and bias cells of the netlist in place of the behavioural detector, pump and filter. The oscillator and the divider ring are the model's Verilog-A blocks, and cml_div2 and tspc_div are its XSPICE gates and counter. ref and fb leave the event domain through a dac bridge at the corner's vdd and reach the detector through 200 Ohm and an sg13g2_buf_2 each. The bias outputs of the behavioural blocks are loaded with stand-ins, and vctrl carries the oscillator's measured input capacitance. The run takes 1e12 Ohm shunts, since the whole deck's 1e8 Ohm leaked the model's phase node and slowed the oscillator by about 10 kHz a cycle.

pre holds vctrl at the bias cell's vpre until 3 ns before the first reference edge, which is placed 1.25 ns ahead of a fb edge. The run lasts 56.25 reference cycles; 50 left the typical corner above 100 ps in the window before the last ten. `settle_error_ps` (row `lock_settle`) is the worst error over the ten cycles before the last ten, and `start_error_ps` (row `lock_start`) the error at the first edge.

## Run T, ten cycles on transistors

Run T is the whole deck (`pll::deck`, every block on transistors, 14 ps steps) with pre low and an initial condition of the preset on vctrl and on the filter's C1 node. It is one ngspice run: it stops at the first fb edge after 12 ns, moves the reference so that its buffered edge leads the next fb edge by 50 ps, enables the detector 3 ns before that edge, and resumes for ten reference cycles and 2 ns. A run with no fb edge quits before it writes its wave file, and the bench then fails. Run T runs in a process of its own beside run S, and the fitted run below starts from its head wave while it goes on (loop bench wall time).

| figure | row | meaning |
|---|---|---|
| lock_error_ps | lock, lock_typical | worst phase error over the last ten reference cycles |
| count_error | lock_count | oscillator cycles between the fb edges nearest the window's first and last reference edges, against 320 |
| correction_ok | lock_correction | 1 when the second error lies closer to zero than the start on its own side and the worst of the last ten lies below the start |
| power_mw, ilfd_ring_mw | power, ilfd_power | mean supply power and divider ring power over the last ten cycles |
| ten_start_error_ps, ten_preset_offset_ps | | error at the first enabled edge, and that error less the planted 50 ps |
| ten_start_frequency_ppm | | the oscillator's rate from the first fb edge until the detector is enabled, against 1.2 GHz |

## Agreement

The fitted run of run S's form starts from run T's phase error, with vctrl where the model's oscillator runs at run T's rate before the detector is enabled, and runs over the same reference edges. `step_error_pct` (row `agreement`) is the largest difference of the two curves as a share of the start error. It misses its 20% at every corner tried; the attempts are recorded under the agreement attempts.

## Results

All from `signoff sim signoff/mekringphase.toml loop --corner CORNER` on the tree committed with this note (tt and fast) and on the same bench before the start rate was matched (slow); the slow corner's ten_start_frequency_ppm and step_error_pct are from the whole CI run of commit 3185c4d, which gave the same figures at tt and fast. Run T figures are from the schematic; run S figures from the model fitted to the schematic blocks with the detector, pump, filter and bias on transistors.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band, trim, pump code | 23, 8, 10 | 29, 2, 13 | 15, 16, 8 | block decks |
| load factor | 1.00313 | 1.00453 | 1.00248 | chain deck |
| divider delay | 664.7 ps | 899.0 ps | 484.7 ps | chain deck |
| preset vctrl | 1.18467 V | 1.24447 V | 1.24684 V | oscillator and chain decks |
| start_error_ps | 1276 | 1281 | 1268 | S |
| settle_error_ps | 86.2 | 33.1 | 36.3 | S |
| lock_error_ps | 35.7 | 60.5 | 41.6 | T |
| count_error | 0.0037 | 0.0103 | 0.0009 | T |
| correction_ok | 1 | 1 | 1 | T |
| ten_start_error_ps | 55.4 | 64.7 | 53.2 | T |
| ten_start_frequency_ppm | -89.9 | -244.5 | -121.6 | T |
| power_mw | 12.57 | 11.74 | 13.72 | T |
| ilfd_ring_mw | 0.781 | 0.715 | 0.900 | T |
| step_error_pct | 55.1 | 41.6 | 59.9 | T and the fitted run |

## Times

One corner a run, two or three runs sharing this 8-core machine, each ngspice on one thread.

| part | tt | slow | fast |
|---|---|---|---|
| codes and fits | 2.6 min | 2.4 min | 3.2 min |
| run S | 2.4 min | 2.4 min | 2.5 min |
| run T (beside run S) | 6.1 min | 6.0 min | 7.5 min |
| ngspice, both processes | 8.7 min | 8.4 min | 10.7 min |
| whole bench, wall | 9.5 min | 9.3 min | 11.5 min |

In the whole CI run of commit 3185c4d, with every bench of the sign-off sharing the machine, the bench took 10.8, 10.4 and 12.7 minutes wall (fits 3.0, 2.7 and 4.3, run S 3.2, 3.4 and 2.7, run T 7.0, 6.9 and 7.6 minutes) at tt, slow and fast.

At typical the whole deck stalled at 16.7, 20 and 25 ps steps in the bias core's xq1 (a NaN self-heating temperature at a start-up edge), and ran at 14 and 12.5 ps, so every corner runs at 14 ps.

## Run T out of lock with the oscillator fitted on estimated loads

In the first runs of the two-run form the oscillator was fitted on the 45 fF estimates alone, and run T's reference was placed 200 ps ahead of fb at its source. Run S then settled where the fitted oscillator gives 1.2 GHz, but the real ring and cml_div2 make the oscillator 0.31% (typical) and 0.45% (slow) faster at the same vctrl, so run T started out of lock. fb gained up to 100 ps a reference cycle, and at the end of the run the error had fallen only to 210 ps (typical) and 324 ps (slow), fb early. The reference's buffer also took 150 to 180 ps of the 200 ps start. The fix: the fit is scaled by the chain deck's load factor, the reference is placed after its buffer's delay, and the planted error is 50 ps.

## Its own stop read as a failed run

Run T pauses itself with ngspice's `stop when`, and ngspice then logs "condition met: stop" and "simulation interrupted". The bench's log check (`spice::run`) treated "simulation interrupted" as a failed run, so the first run T of each corner stopped the bench. Fix: `spice::run` drops a deck's own stop messages before it looks for errors, and an interruption with no stop condition before it still fails (tests/test_spice.tcl).

## Open

- The fitted run drives the detector through bridges and a kit buffer, with a 200 ps step cap (design review TS11).
- `step_error_pct` misses its row (agreement attempts).
