# CI: processes, time limits and processor time

`make test` takes the machine's core count C from `nproc` and keeps C/4 of the cores (rounded down) as extra lanes. It runs `signoff run -j` with the other cores on each configuration, so signoff runs at most C - C/4 benches at once. Every bench runs one ngspice process at a time of its own (`spice::lanes` in benches/lib/spice.tcl). The loop bench's parts (the trim search, the chain's two lock runs and run T) also take an extra lane while one is free and then run beside the bench, and otherwise run one after the other. A lane is a file that the bench creates in the run's pool folder (`SPICE_POOL`, build/lanes) with its process id, and it is free again when the part ends or the bench is stopped, or once that process has died. The model bench's decks and the ring benches' batches run one after the other. A run by hand may allow more with `SPICE_LANES`, which CI never sets. The flow bench runs OpenROAD with `NUM_CORES=1`. No more simulator processes than cores are therefore running at any time: on 8 cores six benches and two lanes, on 2 cores two benches and none.

Every command bench prints `processor_min`, its own processor time with that of every child process it has waited for, read from `/proc/self/stat` (Tcl) or `os.times()` (noise bench). `.ci/run` prints the processor time of the whole run.

## Bench times

Processor minutes a bench in three whole CI runs on this machine, each made as CI runs it with nothing else running:
- A, commit da5ec0d: eight benches at once and up to three ngspice processes a bench, read from bash's `times` around each bench command in a clone of that commit;
- B, commit 1c4f7ad: one ngspice process a bench, one bench a core, with the cuts below, from each bench's `processor_min`;
- C, commit 7e65906: as B, with six benches at once and two extra lanes for the loop bench's parts.

Wall minutes are those of run C, from each bench's `wall_min` line or, where it prints none, from the times of its run folder.

| bench | corners | A | B | C | wall in C, longest corner | limit |
|---|---|---|---|---|---|---|
| loop | tt, slow, fast | 15.9, 14.8, 18.9 | 17.4, 18.2, 22.7 | 13.9, 14.7, 19.3 | 19.3 | 70 |
| phases | ten tt samples, slow, fast | 25.9, 2.1, 2.0 | 21.1, 2.7, 2.5 | 18.9, 2.4, 2.3 | 2.4 | 12 |
| ilfd | tt, slow, fast | 8.2, 8.6, 10.0 | 6.8, 7.0, 8.4 | 5.8, 5.8, 7.2 | 7.2 | 35 |
| model | tt, slow, fast | 7.2, 6.9, 8.2 | 7.8, 7.4, 9.0 | 5.9, 6.0, 6.8 | 6.8 | 35 |
| model under the filter fault | tt | 6.6 | 5.8 | 6.9 | 6.9 | 35 |
| spur | tt, slow, fast | 2.5, 2.4, 3.1 | 2.0, 2.5, 3.1 | 2.2, 2.3, 2.7 | 2.7 | 12 |
| vco | tt, slow, fast | 2.1, 2.7, 2.7 | 2.0, 2.3, 2.5 | 1.5, 1.9, 1.9 | 1.9 | 12 |
| vco under the band fault | slow | 2.0 | 1.9 | 2.3 | about 2.3 | 12 |
| noise | tt | 5.1 | 5.3 | 5.1 | 5.1 | 20 |
| drift | once | 4.0 | 4.4 | 3.9 | 3.9 | 18 |
| flow | once | 3.9 | 4.9 | 4.1 | 4.1 | 20 |
| logic, and under the logic fault | once | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 0.2 | 5 |
| ring (analog configuration) | tt, slow, fast | 1.1, 1.0, 1.0 | 0.5, 0.5, 0.6 | 0.4, 0.4, 0.4 | 0.4 | 4 |
| all benches | | 169.0 | 169.8 | 145.3 | | |
| whole run (`.ci/run`) | | 175.2 | 176.9 | 151.1 | 28, 39 and 39 min | 120 |

bias_startup (0.4 to 0.9 minutes a corner in run C) and tspc_div_range (0.9 to 1.2 minutes) are decks that signoff runs itself, and their limits are 4 and 8 minutes. Each limit is at least three times the bench's wall time in runs B and C.

## What moved the totals

The cuts of this run are in the notes on the processor time of the ring benches, of the model bench, and of the loop, spur and drift benches. They leave every printed figure as it was, except trim_free_mhz in the phases bench's mismatch samples (up to 0.26 MHz). By deck counts and iterations they remove about 28% of each free-running ring run, 500 operating-point iterations from every deck through `pll::simulate`, two to five block decks of each code search, and 27% of the model's cold starts.

The totals of run B did not fall with them, because the machine itself ran slower in that run. Decks that are the same in runs A and B, with the same time points and iterations, took longer: run T at fast 668 s against 524 s of ngspice time (23978 time points in both), and the flow bench, which is unchanged, 4.9 against 3.9 minutes. Run C, on the same commit's benches with the extra lanes, took 151.1 core-minutes, and its flow bench 4.1. The same deck ran up to 1.9 times longer from one run to another in the bench runs of the notes above. A processor-time figure is therefore good to about 25% from run to run on this machine, and runs compare best where the work itself differs, as in the ilfd, phases and ring benches, whose free-running runs were cut most. Every figure of runs B and C is the figure of run A, except trim_free_mhz in the mismatch samples.

The wall time rose from 28 to 39 minutes. signoff starts the benches in the order of the rows of the locked limits file, so the loop bench, the longest, starts after the vco, ilfd, phases, noise, spur and model benches. In run B its three corners then ran alone for the last ten minutes, one ngspice process each, where they used to run their parts side by side. The extra lanes of run C brought the loop bench's wall time at tt and slow down to 8.7 and 10.3 minutes, but with six benches at once its fast corner started only 12 minutes into the run and ran alone to its end, so the whole run took 39 minutes again.

The processor time of the whole run (151.1 core-minutes in run C) is still far above the 100 core-minutes that a 2-core machine 2.3 times slower needs to stay inside CI's 120 minutes. The attempts and the largest consumers are recorded in the attempts on CI processor time, and the item stands in the pending list as `ci_time`.

## After the loop bench's two run T signs

The whole CI run of commit e93ce1e took 215.3 core-minutes (213.6 user, 1.7 system) and 51.7 minutes on 8 cores. Its benches, in processor minutes at tt, slow and fast: loop 26.5, 26.1 and 30.1 (two run T signs and their fitted runs a corner, 10.6 to 24.5 minutes wall), phases 20.2 in ten tt samples and 2.4 and 2.1, model 7.3, 7.4 and 8.0 with the oscillator's lag deck, ilfd 6.6, 6.6 and 7.7, spur 5.2, 5.9 and 7.4 with its walks at both ends of the vctrl window, pump 2.3, 2.2 and 1.9 (new), vco 1.9, 2.6 and 2.3, noise 5.4, drift 4.5, flow 4.2 and logic 0.2. The loop bench rose by about 35 core-minutes and the spur bench by about 10, so `ci_time` stays on the pending list with the larger figure.
