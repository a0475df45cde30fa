# CI processor time

The whole CI run must take at most 100 core-minutes of processor time on this machine, so that a 2-core machine of the same kind that runs the project 2.3 times slower finishes inside CI's 120 minutes. The best figure so far is 151.1 core-minutes (CI run of commit 7e65906), against 175.2 in the CI run of commit da5ec0d. The run of commit 1c4f7ad, with the same cuts, took 176.9 on a machine that ran the same decks up to 27% slower. The item stays pending.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | one ngspice process a bench, and one bench a core (`signoff run -j` from `nproc`) in place of eight benches with up to three processes each | a free-running ring deck took 10.6 s alone and 10.8 to 13.7 s with eight copies at once, so contention cost up to 13% a deck; model bench at tt 429 s before and 406 s after on a loaded machine; the wall time of the whole run rose from 28 to 39 minutes | deck copies run by hand from the CI run of commit da5ec0d; `signoff sim` at commit 938d065 (note on the model bench's processor time); CI run of commit 1c4f7ad |
| 2 | cuts that keep every figure: the free-running ring without the oscillator, a 26 ns first free run above code 16, gmin stepping first in `pll::simulate`, code searches from the typical corner's codes, the model's cold starts and walk ended at their last read point | free-running runs 28% shorter, 500 operating-point iterations less a deck, 2 to 5 fewer block decks a search, cold starts 13 to 27% shorter; whole run 176.9 core-minutes (169.8 in the benches) in one run and 151.1 (145.3) in the next, against 175.2 and 169.0 before | CI runs of commits 1c4f7ad and 7e65906, and the notes on the processor time of the ring benches, of the model bench, and of the loop, spur and drift benches |
| 3 | cuts that move figures, measured and left out: decks started from an operating point kept earlier in the bench; the chain's lock runs ended at 32 or 36 ns in place of 40; the walk at a 100 ps step; free runs of 4.2 to 4.5 periods; oscillator runs of 5.2 periods; band decks of 10 ns | settle_error_ps 43.48 to 43.51 and step_error_pct 51.97 to 52.15 at tt, and no convergence from any kept point at slow; fit_ring_pole_hz moved up to 2% at slow; pump_gain 0.8262 to 0.8141; free_mhz up to 0.62 MHz at slow; vctrl_v in its fourth decimal; band 0 at slow left with three periods | runs recorded with commit 818c5d6, and waves of the CI run of commit da5ec0d cut short and measured again, as the three notes above give them |

## Where the time goes

In the CI run of commit 7e65906 the loop bench took 47.9 core-minutes, the phases bench 23.5 (18.9 in its ten mismatch samples), the model bench 18.7 and 6.9 more under the filter fault, and the ilfd bench 18.8, together 116 of 151. Within the loop bench, run T (ten reference cycles on transistors, 23,000 to 24,000 time points at 50 steps a cycle) takes about 9 to 11 minutes a corner, run S's 56 cycles about 3 to 4, and the chain's two 40 ns lock runs about 3. The model bench runs the same chain at each corner, because benches share no results. The phases bench runs the whole trim search and a 38 ns lock run in each of its ten samples, and the ilfd bench six injected sweeps a corner whose levels are judged six ring cycles after each step.

Every window and step left in these runs is set by a figure that it moves, as attempt 3 shows for those tried. Reaching 100 core-minutes would take out about 51, more than the three loop corners together, so it is not reachable with cuts that keep the figures as they are.
