# Loop benches on the drawn divider ring

## Symptom

With the phase correction in the divider ring and its extracted netlist in the models configuration, the loop bench stopped in its block decks at the typical corner. The free-running ring measured at ph0 gave two whole periods in 24 ns where four were needed, and the fit of the ring's locking range then reported the ring at 584 MHz against 591 MHz injected, not locked.

## Cause

Two things changed under the loop benches. The phases now pass through the duty correction and the interpolators, whose slicers settle their own bias over the first 10 to 15 ns, and which on the first drawn ring did not follow the ring at all (phase spacing attempts). The feedback pair, which cml_div2 and the counter divide, comes off the node slicer ahead of that chain, so it is the signal that the logic counts. Its slicer too settles over about 15 ns: on the extracted ring at tt its periods ran 1850, 1820, 1700, 1660, 1670, 1690 and 1700 ps against 1692 ps of injection, so a lock window from 11 to 17 ns saw a ring that was still pulling in.

## Fix

The free-running frequency and the ring's lock in the loop, model and drift benches are now timed at fbp, and the lock windows start after the tap has settled (18 to 26 ns in the block decks of the loop and model benches, 20 to 45 ns in the drift bench).

| run | lock_error_ps | count_error | settle_error_ps | step_error_pct | power_mw | ilfd_ring_mw | wall |
|---|---|---|---|---|---|---|---|
| loop bench, tt, schematic with estimated wire loads, commit 7827eee with the ring of 018951b | 36.57 | 0.0033 | 86.07 | 53.81 | 13.43 | 0.773 | 12.9 min |
| loop bench, tt, extracted ring of commit e90dfab, windows as above | 35.70 | 0.0042 | 76.93 | 58.2 | 14.31 | 0.771 | 23.1 min on a machine loaded to 17 processes |

Both runs are `signoff sim signoff/mekringphase.toml loop --corner tt` in a clone of the project.

## At slow

In the whole CI run of commit e2144a2, the block decks at slow still saw the tap wander (595.7 MHz against 593.8 MHz injected over 18 to 26 ns), in the loop bench and in the model bench, so both stopped at slow. Commit cbd5021 holds the window to 18 to 40 ns, and the loop bench's fits then pass at slow (`signoff sim signoff/mekringphase.toml loop --corner slow`). In that run, run T gave correction_ok 0: it settled at the pump's static offset of -59 ps, beyond its 36.8 ps start. The drawn ring did not cause this. The cause and its fix in the pump are in the note on the pump's static offset at slow.
