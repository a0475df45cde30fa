# vco bench: a window sized from each band

## Cause

The first vco bench ran every band code at every vctrl level for a fixed 12 ns with an 8 ps step and measured from 3 ns. A band slowed by a fault or a slip then held too few periods, and the bench stopped with an error instead of failing a row (the note on the band-bank fault's first version). The fixed step also spent 80 to 180 points on every cycle, and one operating point with gmin stepping (about 500 iterations) preceded each of the 128 runs, so the bench took 1340 s of ngspice time at tt.

## Fix

The bench now works in three decks.

1. A probe at vctrl = 0.6 V of codes 0 and 31 and of code 31 with each bank bit low alone, and of codes 0 and 31 at 1.8 V, 4 ns with a 35 ps step. Each probe gives a period from the crossings after 1 ns. An unprobed band's slowest period is code 31's period plus the step that each of its low bits adds.
2. Every code at 0.6, 1.1, 1.3 and 1.8 V. Each run lasts 0.4 ns plus 1.25 of its band's slowest periods to settle, then 4.25 periods of its own level (3 measured, 1.25 spare), with 51 steps in the level's estimated period. The frequency is the mean of at least 3 whole periods after the settling time.
3. The bands with the lowest and the highest frequency at vctrl = 1.2 V, for the forward base-collector voltage of every HBT (the oscillator saturation note).

A run that holds too few periods, in the probe or in the main deck, is run again with a window sized from its own crossings (measure::window), at least 1.5 times longer, for up to two more rounds. A run that holds fewer than 50 steps in its measured period is run again with a step sized from that period. A band that still holds too few periods is an error. A slow band thus shows up as a low f_low_ghz or a gap in band_overlap_pct. The band figures are procedures in the measurement library with their own tests (test_vco_bands), and the per-band table and the figure names are unchanged.

## Results

| corner | run | f_low_ghz | f_high_ghz | band_overlap_pct | kvco_rel | ngspice seconds |
|---|---|---|---|---|---|---|
| tt | signoff sim | 0.6685 | 1.6938 | 10.37 to 12.79 | 0.1146 to 0.1196 | 428 |
| slow | signoff sim | 0.5595 | 1.3593 | 7.55 to 9.94 | 0.0913 to 0.0967 | 940 |
| fast | signoff sim | 0.8118 | 2.1125 | 13.85 to 16.22 | 0.1419 to 0.1468 | 464 |
| tt, band-bank fault | bench in a patched copy | 0.8003 | 1.7166 | -7.34 (bands 15 and 16) to 12.41 | | 439 |

All figures are from the schematic, on a machine shared with other simulations. The fixed-window bench took 1340 s at tt and 1245 s at slow on the same machine. Against its table the frequencies agree within 0.1 %, and Kvco / f, which rests on the difference of two close frequencies, is up to 1.7 % lower at slow and 0.7 % lower at tt. That difference was not split between the coarser time step and the bias cell's slightly changed ivco (0.04 % lower at slow).

The table was made by the bench at commit eab3fc6, which still probed every band, loaded stored node voltages and stepped every level by the 0.6 V period. Its later changes for run time and their results are in the note on the vco bench's run time. With the band-bank fault the bench ran to its end, and osc_overlap failed on the gap between bands 15 and 16.
