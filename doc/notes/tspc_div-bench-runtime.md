# tspc_div range bench: run time

The tspc_div_range bench runs the three counters (ratio codes 0, 1 and 2) side by side from one clock, in four transients: 1 GHz for the ratio and reset rows, 225 MHz for the reset rows at the closing rate, 100 MHz for the low-rate ratios and 300 MHz for the power and the clock-to-output delay of ratio 8. It took 334 to 442 s a corner, against the two minutes that CI's processor budget leaves it.

## Cause

Every clock edge costs about 22 time points, whatever the clock rate: each corner of the source's ramps is a breakpoint that restarts the step at 4 ps, and the three counters switch for another 0.6 ns after it. At the old lengths the bench simulated 262 clock periods (110 at 1 GHz, 29 at 225 MHz, 60 at 100 MHz and 63 at 300 MHz), released reset after 8.75 periods and averaged each ratio over four or eight output periods, although a counted period is exact. Between edges the maximum step added up to 50 more points a period at the lower rates.

## What was cut

| item | before | now |
|---|---|---|
| release | half a period before the 10th rising edge | half a period before the 5th rising edge; the held state needs four edges |
| ratio at 1 GHz | output edges 2 to 10 (8 periods) | output edges 2 to 3 |
| ratio at 100 MHz | output edges 2 to 6 | output edges 2 to 3 |
| power at 300 MHz | avg from output edge 2 to 6 | avg over the output period from 0.8 ns after edge 2 to 0.8 ns after edge 3 |
| delay at 300 MHz | output edge 3 at 60 ps steps | output edge 3, resolved to a few ps by PWL breakpoints from 0.1 to 0.9 ns after its clock edge |
| stop times | 110, 130, 600 and 210 ns | 29.5, 92, 285 and 97 ns, just past the last edge used |
| maximum step | 20, 80, 200 and 60 ps | 20 ps, 1 ns, 1 ns and 150 ps |
| periods simulated | 262 | 101 |

The ratios stay on the second output period after release. The first output edge after release comes 13 to 17 ps early at 100 MHz, so a period that starts on it reads 6.0017 at ratio 6 (tt). At 1 GHz the step stays at 20 ps, where the output edges agree with a 10 ps run to 0.2 ps. A 40 ps step moved them by 7 ps.

Two figures at 300 MHz were biased by the old step and window, and now read closer to the waveform.

- The old power window started and ended on an output edge, where the supply current peaks. ngspice's avg loses part of the charge next to its window ends, so the old figure read 0.8% low over four periods and would read 3% low over one. A trapezoid integral of the same waveform over output periods 2 to 6 gives 39.62 uW at tt, against 39.30 uW from avg. The window now starts and ends 0.8 ns after an output edge, where the counter is quiet.
- The old delay was read with 60 ps steps across a 40 ps edge and came out 28 ps long at tt (409 against 381 ps with 10 ps steps, as the reset note says). With the breakpoints it reads 378 ps.

## Results

All figures are from the schematic, run with `signoff sim signoff/mekringphase.toml tspc_div_range` at the commit that holds this note, and the old ones from the reset note (tspc_div-reset, signoff sim) except where named.

| corner | ratio 6 / 7 / 8 at 1 GHz | reset 6 / 7 / 8 at 1 GHz | reset 6 / 7 / 8 at 225 MHz | ratio 6 / 7 / 8 at 100 MHz | power at 300 MHz | clock to out at 300 MHz |
|---|---|---|---|---|---|---|
| tt, before | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0007 / 7.0005 / 7.9996 | 6.0000 / 7.0000 / 8.0000 | 39.3 uW | 409 ps |
| tt, now | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 5.9997 / 6.9999 / 8.0001 | 5.9999 / 7.0000 / 8.0000 | 40.0 uW | 378 ps |
| slow, before | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0003 / 7.0001 / 7.9998 | 6.0000 / 7.0001 / 8.0000 | 34.6 uW | 544 ps |
| slow, now | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0006 / 7.0003 / 7.9997 | 6.0002 / 7.0002 / 7.9999 | 34.2 uW | 527 ps |
| fast, before | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0004 / 7.9999 | 6.0000 / 7.0000 / 8.0000 | 44.9 uW | 290 ps |
| fast, now | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0003 / 7.0001 / 7.9999 | 6.0001 / 7.0001 / 8.0000 | 44.6 uW | 270 ps |

The largest ratio error at 1 GHz is 0.00001 (slow), against the row's 0.001. The reset rows move by less than 0.001 period against their 0.5. The 100 MHz ratios now rest on one period and carry up to 0.0002 of interpolation error, as the four-period average did at 200 ps steps.

| corner | before | now |
|---|---|---|
| tt | 405 s of ngspice analysis, 410 s wall (old deck run beside this note's work, load average about 3 on 8 cores) | 105 s wall (load average 5.5); 120 s of analysis in a copy with rusage at load average 6 |
| slow | 334 s (reset note) | 100 s wall (load average 5.5) |
| fast | not run; 442 s at fasthot (reset note) | 139 s wall under `signoff sim` (load average 5.9); 91 s of analysis, 95 s wall in a copy at the fast header a few minutes later |

Per corner the 1 GHz run takes about a quarter of the time and the other three about a quarter each. The fast corner went over two minutes once on the loaded machine. The bench's `minutes` entry is 5.
