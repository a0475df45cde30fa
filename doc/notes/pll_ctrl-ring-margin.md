# pll_ctrl: ring margin before a closing at code 4

The loop now closes at pump code 4 and takes the table's code once wide has been low for 8 cycles (the architecture, Calibration and control, step 6). Code 4 damps the loop at about 0.73 where code 1 gave 0.46.

## Cause

With the soft close at code 4 the logic bench missed one case, ring_off_centre. There the divider ring runs 12% slow once injected, the ring check finds it out of lock and moves the trim one code faster, and the check then passes. A ring that passes the check straight after a move is locked near the edge of its range. In the bench's loop model it sat at 88% of its 10% half-range (trim 6, 554.6 MHz free against 603.6 MHz injected). Each pulse of the closing lifts vctrl on C2 by Icp t / C2 before R1 drains it, and at code 4 a 1.8 ns pulse took vctrl from 1.20 to 1.61 V for a few nanoseconds. That carried half the oscillator past the ring's range, fb slowed, the phase error grew and vctrl ran to its 2.0 V limit. No lock followed within 2500 cycles.

Codes 2 and 3 failed in the same way once the bench's model had the cell's closing error (below). Only code 1 passed, since its first pulse lifts vctrl by a quarter as much. Taking a fixed dwell at code 1 and then the table's code was not taken either, because a linear model of the loop with the band residual of 3.7% puts vctrl above 2.8 V after a step at cycle 16 or 24 (see the loop closing note).

## Fix

After a ring check that passes following at least one move, the trim moves one more code the same way and the ring path is counted again. The extra code puts the ring a trim step further inside its range on the same side, and a ring that needed no move is not touched. The extra check costs one ring window (72 cycles, 1.9 us) and only where the ring needed a move. The soft close code is SOFT_PUMP in rtl/pll_ctrl.sv.

The logic bench's loop model now also has the detector's wide threshold of 0.45 ns (schematic at tt, phase detector wide note) in place of 1.0 ns, and 0.35 ns of divider delay after the first counted cml_div2 edge, which the counter takes one edge after its release (tspc_div reset note). The new case closing_widest_error closes at ratio 0 from a first error of +4.77 ns, as on the cells (+4.72 ns), and must lock within closing plus 256 cycles.

## Results

Logic bench (`make logic`), Icarus, commit 94e9eb2. The first row is the bench and logic of commit 60261d6. The second and third rows ran the same bench with SOFT_PUMP and the loop model's threshold and delay set as shown, on copies outside the tree.

| soft close code | ring check | ring_off_centre | failures, cases |
|---|---|---|---|
| 1, threshold 1.0 ns, no divider delay | as before | trim 7 to 6, locked | 0, 22 |
| 4, threshold 1.0 ns, no divider delay | as before | ring slips, no lock | 1, 22 |
| 2 or 3, threshold 0.45 ns, divider delay | as before | ring slips, no lock | 1, 22 |
| 4, threshold 0.45 ns, divider delay | one more code | trim 7 to 5, locked | 0, 23 |

In closing_widest_error the first error is +4.772 ns, and locked rises 256 cycles after the detector's enable. The reset test still reads no unknown output bit. The logic fault (tests/faults/logic_farther_code.patch) still applies, and on a patched copy the bench reports 15 failures.

The changed logic went through the flow (`make flow`, commit 95d1696, same RTL as 94e9eb2) with no route violation, 3.32 ns of setup slack at slow and 0.12 ns of hold slack at fast, with the 5% derate, in 4.1 processor minutes.

## Open

The margin rests on the trim step (3.5 to 4.7%) against a half-range of at least 10%. The cold starts of the model bench did not move the ring, so the extra code was not exercised there.
