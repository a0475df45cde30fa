# CI: processes, time limits and processor time

`make test` takes the machine's core count C from `nproc` and keeps C/4 of the cores (rounded down) as extra lanes. It runs `signoff run -j` with the other cores on each configuration, so signoff runs at most C - C/4 benches at once. Every bench runs one ngspice process at a time of its own (`spice::lanes` in benches/lib/spice.tcl). The loop bench's parts (the trim search, the chain's two lock runs and run T) also take an extra lane while one is free and then run beside the bench, and otherwise run one after the other. A lane is a file that the bench creates in the run's pool folder (`SPICE_POOL`, build/lanes) with its process id, and it is free again when the part ends or the bench is stopped, or once that process has died. The model bench's decks and the ring benches' batches run one after the other. A run by hand may allow more with `SPICE_LANES`, which CI never sets. The flow bench runs OpenROAD with `NUM_CORES=1`. No more simulator processes than cores are therefore running at any time: on 8 cores six benches and two lanes, on 2 cores two benches and none.

Every command bench prints `processor_min`, its own processor time with that of every child process it has waited for, read from `/proc/self/stat` (Tcl) or `os.times()` (noise bench). `.ci/run` prints the processor time of the whole run.

## Bench times

Processor minutes a bench, before from the CI run of commit da5ec0d (eight benches at once, up to three ngspice processes a bench, read from bash's `times` around each bench command in a clone of that commit), now from the CI run of commit 1c4f7ad (one ngspice process a bench, each bench's `processor_min`). Both runs were made on this machine with nothing else running, as CI runs. Wall minutes are those of the run of 1c4f7ad, from each bench's `wall_min` line or, where it prints none, from the times of its run folder.

| bench | corners | before | now | wall now, longest corner | limit |
|---|---|---|---|---|---|
| loop | tt, slow, fast | 15.9, 14.8, 18.9 | 17.4, 18.2, 22.7 | 22.8 | 70 |
| phases | ten tt samples, slow, fast | 25.9, 2.1, 2.0 | 21.1, 2.7, 2.5 | 2.7 | 12 |
| ilfd | tt, slow, fast | 8.2, 8.6, 10.0 | 6.8, 7.0, 8.4 | 8.5 | 35 |
| model | tt, slow, fast | 7.2, 6.9, 8.2 | 7.8, 7.4, 9.0 | 9.1 | 35 |
| model under the filter fault | tt | 6.6 | 5.8 | 5.8 | 35 |
| spur | tt, slow, fast | 2.5, 2.4, 3.1 | 2.0, 2.5, 3.1 | about 3 | 12 |
| vco | tt, slow, fast | 2.1, 2.7, 2.7 | 2.0, 2.3, 2.5 | about 2.6 | 12 |
| vco under the band fault | slow | 2.0 | 1.9 | about 2 | 12 |
| noise | tt | 5.1 | 5.3 | 5.3 | 20 |
| drift | once | 4.0 | 4.4 | 4.4 | 18 |
| flow | once | 3.9 | 4.9 | about 5 | 20 |
| logic, and under the logic fault | once | 0.2, 0.2 | 0.2, 0.2 | 0.3 | 5 |
| ring (analog configuration) | tt, slow, fast | 1.1, 1.0, 1.0 | 0.5, 0.5, 0.6 | 0.6 | 4 |
| all benches | | 169.0 | 169.8 | | |
| whole run (`.ci/run`) | | 175.2 | 176.9 | 28 and 39 min | 120 |

bias_startup (about 1 minute a corner) and tspc_div_range (1.3 to 2.1 minutes) are decks that signoff runs itself, and their limits are 4 and 8 minutes. Each limit is at least three times the bench's wall time in the run of 1c4f7ad.

## What moved the totals

The cuts of this run are in the notes on the processor time of the ring benches, of the model bench, and of the loop, spur and drift benches. They leave every printed figure as it was, except trim_free_mhz in the phases bench's mismatch samples (up to 0.26 MHz). By deck counts and iterations they remove about 28% of each free-running ring run, 500 operating-point iterations from every deck through `pll::simulate`, two to five block decks of each code search, and 27% of the model's cold starts.

The totals did not fall with them, because the machine itself ran slower in the second run. Decks that are the same in both runs, with the same time points and iterations, took longer: run T at fast 668 s against 524 s of ngspice time (23978 time points in both), and the flow bench, which is unchanged, 4.9 against 3.9 minutes. The same deck ran up to 1.9 times longer from one run to another in the bench runs of the notes above. A processor-time figure is therefore good to about 25% from run to run on this machine, and the two runs compare only where the work itself differs, as in the ilfd, phases and ring benches, whose free-running runs were cut most.

The wall time rose from 28 to 39 minutes. signoff starts the benches in the order of the rows of the locked limits file, so the loop bench, the longest, starts after the vco, ilfd, phases, noise, spur and model benches. Its three corners then ran alone for the last ten minutes, one ngspice process each, where they used to run their parts side by side. The extra lanes were added after that run for this tail, so that the loop bench's parts run side by side again once the other benches leave cores free.

The processor time of the whole run is still far above the 100 core-minutes that a 2-core machine 2.3 times slower needs to stay inside CI's 120 minutes. The attempts and the largest consumers are recorded in the attempts on CI processor time, and the item stands in the pending list as `ci_time`.
