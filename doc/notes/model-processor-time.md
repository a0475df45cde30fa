# model: processor time

The model bench runs its decks one ngspice process at a time. At tt its processor time goes to the chain (two lock runs of 40 ns and the direct run of 15.5 ns, all at 10 ps), the six free-running ring decks, the oscillator decks, the walk, and the seven runs of the fitted model (three cold starts, and a free and a kicked run for each closing side). Every deck's time includes its operating point. Measured alone on the decks of the CI run of commit da5ec0d at tt, the operating point takes 8.4 s on chain_low, 3.8 s on ring_00 and 1.3 s on the first oscillator run, of which the oscillator decks hold 15.

| part | processor seconds at tt, before | now |
|---|---|---|
| chain_low, chain_high, chain_direct | 170 | 165 |
| ring_00 to ring_31 | 85 | 94 |
| vco_coarse, vco_picked1 | 36 | 37 |
| walk | 38 | 28 |
| ramp, ac, bias_ok, bias_op | 10 | 10 |
| cold starts and kicked closing runs | 38 | 28 |

The parts are the decks' own times in `model_times.txt` and the `ngspice_s` of the model runs' summaries (the closings' free runs are not counted there), from the runs named under Results. With one process at a time these are close to processor time, but the machine carried a load of 4 to 6 on 8 cores, which moved a deck by up to 20 % between runs of the same deck (chain_low took 58 s and 70 s).

## Cuts

| run | before | now | why the figures stay |
|---|---|---|---|
| cold starts and closings | 60 us from reset release | 45 us | The row's limit is 40 us after release, and a lock at that limit is still seen held through a whole 128-cycle lock window (3.4 us) before the run ends. Every start locked at 29.961 to 30.307 us, and the lock time is the later of the lock flag and the last phase error above 100 ps, both of which lie before 31 us. |
| walk | 12.5 periods after the first edge (353.4 ns) | 11.7 periods (332 ns) | The last offset's charge is averaged up to 0.6 of a period after its edge and read no later. The transient up to that point is the same run. |

Both cuts end a run after the last time point that any figure reads, so every printed figure is the same to its last digit. A cold start now shows its lock held for 14.6 us or more in place of 29.6 us, and a loss of lock later than that is no longer seen. None of the earlier 60 us runs had one, since the phase error of every start stayed inside 100 ps from its lock to the end. The cold starts and the kicked closing runs took 27 % less processor time at tt and at slow, and 13 % less at fast.

## Runs kept as they were

The chain's lock runs are judged from 18 ns to their end. What each judged quantity allows was read from the CI run's waves of commit da5ec0d, ended early in the analysis, which is the same as a shorter run since the transient is causal.

| quantity | settling | shortest end that keeps it |
|---|---|---|
| injected frequency (load factor) | every period within 1 ps of its end value from 1.7 ns on | 26 ns |
| ring against half the injected rate (lock check, 0.2 %) | at slow 0.27 % at 28 ns, 0.18 % at 30 ns, 0.09 % at 40 ns | 30 ns at slow |
| delay from the oscillator edge to ph0 | rings down, at slow 581 to 608 ps from 19 to 26 ns and still 590 to 593 ps from 31 to 40 ns | none |

The ring pole comes from the difference of the two runs' mean delays, about 15 ps at tt, so 0.1 ps of delay moves it by nearly 1 %.

| end of the lock runs | fit_ring_pole_hz at tt | slow | fast |
|---|---|---|---|
| 32 ns | 1.6573e+08 | 2.4963e+08 | 1.3830e+08 |
| 36 ns | 1.6594e+08 | 2.5244e+08 | 1.3824e+08 |
| 40 ns | 1.6596e+08 | 2.5295e+08 | 1.3816e+08 |

A shorter run moves the pole by up to 2 % at slow, and the value is no nearer the settled one, so the lock runs stay at 40 ns.

A walk with a maximum step of 100 ps in place of 50 ps (the CI run's tt deck, 353.4 ns) took 22.9 s of processor time and moved pump_gain from 0.8262 to 0.8141, fit_pfd_reset_s from 4.6644e-10 to 4.7805e-10 and fit_pump_offset_s from -7.7939e-13 to -4.2291e-12, so the walk keeps its step.

The other windows are those of the note "model: decks side by side" (section Windows). The oscillator's band 0 at 0.6 V, measured over 3, 4 and 5 periods at tt, gives 667.572, 667.602 and 667.617 MHz, so a shorter oscillator run moves the fifth digit. The direct chain run needs its one fb edge (13.3 to 14.1 ns) and the last cml_div2 edge before 15.5 ns (14.7 to 15.2 ns). The free-running ring decks already end before the ring settles (pending key model_ring_window) and are not shortened.

## Results

| run | tt | slow | fast | tt, filter fault |
|---|---|---|---|---|
| CI run of commit da5ec0d, two lanes | 429 s | 415 s | 490 s | 394 s |
| before: `signoff sim`, commit 938d065 | 406 s | 403 s | 463 s | 405 s |
| now: `signoff sim`, commit b969dd2 | 380 s | 371 s | 414 s | 412 s |

The times are user and system time of `signoff sim signoff/mekringphase.toml model --corner C` under `/usr/bin/time`, bench, children and the tool itself. The runs before and now ran side by side in pairs on the loaded machine above. Commit 938d065 holds the bench of commit da5ec0d with one ngspice process at a time. The fault runs apply the fault's patch to a copy of each tree, and the fault run now carries the bench of commit eca9f95, which writes the same decks as b969dd2. Under the fault the total did not fall, which lies within the load's spread, while its model runs took 34.0 s before and 27.9 s now. Over the three corners the bench took 1272 s before and 1165 s now, 8 % less.

Every printed figure (186 lines at each corner) is the same in the runs before and now, and the same as in the CI run of commit da5ec0d, digit for digit, at tt, slow and fast and in the filter-fault run at tt. The fits come from the schematic blocks with the divider ring (ilfd) from its extracted layout, and bandwidth, phase margin and cold start from the model fitted to them.

| corner | bandwidth_mhz at 24, 28, 32 | phase_margin_deg | pump_gain | cold_lock_us | fit_ring_pole_hz | fit_vco_load_factor |
|---|---|---|---|---|---|---|
| tt | 1.9373, 1.9707, 1.9455 | 62.868, 62.862, 63.061 | 0.8262 | 30.094 at every start | 1.6596e+08 | 0.99861 |
| slow | 1.8075, 1.8309, 1.8143 | 64.284, 64.249, 64.389 | 0.7561 | 30.307 at every start | 2.5295e+08 | 0.99833 |
| fast | 1.8049, 1.8033, 1.6494 | 61.781, 61.926, 62.153 | 0.8627 | 29.961 at every start | 1.3816e+08 | 0.99887 |
| tt, filter fault | 1.1803, 1.1974, 1.1844 | 52.301, 52.610, 52.496 | 0.8789 | 30.094 at every start | 1.6596e+08 | 0.99861 |

## Open

The closings repeat a run of the cold start. `loopmodel::closing` begins with a free run whose deck is cold_0's, once for each side, so taking it from cold_0 would save two of the seven model runs (about 10 s a corner now).

The operating points hold about a sixth of the bench's time at tt (about 70 s, from the single decks measured above). The first solver set of the loop bench's library now goes straight to gmin stepping, which changes the path of every deck's operating point. The runs above predate that change. With it (`signoff sim` at commit eca9f95) every printed figure was again the same at tt, slow and fast, and the bench took 358 s, 422 s and 497 s. These runs came later on the same loaded machine, so they do not resolve that change's effect on this bench.
