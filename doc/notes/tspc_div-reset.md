# tspc_div: reset for closing

The loop closes with tspc_div held in rst and released on a reference edge (the architecture, Calibration and control). The first counter had no reset, so its first output edge after closing came at an arbitrary point of its count.

## Behaviour

With rst high, the counter waits in the state that follows an output edge, with out high. rst is sampled by the counter's own clock. The first rising clock edge after the release still sees rst high and is not counted, so the first rising edge of out comes exactly M clock periods after that edge, plus the normal clock-to-output delay. A release within the setup time of that edge can be taken one edge later, which delays the first output edge by one more period. The loop accepts this, because the release is not related to the counter's clock anyway.

| ratio code (m1 m0) | M | state held (q0 q1 q2 q3) |
|---|---|---|
| 00 | 6 | 1 1 0 0 |
| 01 | 7 | 1 0 0 0 |
| 10 | 8 | 0 0 0 0 |

## Design

A fifth TSPC stage (xsync) samples rst. Its output clears the inputs of stages 2 and 3 always, of stage 1 at ratios 7 and 8 and of stage 0 at ratio 8. With q3 low the feedback gives d0 = 1 at every ratio, so the stages that are not cleared fill with ones, and the held state is the one that each ratio enters after q3 falls. Clearing only and never setting keeps every stage identical.

Each stage clears its input by a NAND in its first section: an NMOS driven by nz in series with the data NMOS (both 0.8 um, so the data path keeps the strength of the former 0.4 um device) and a 0.3 um PMOS across the data PMOS. The clear signals come from static gates after the sync stage and change just after a clock edge, with the same timing as the data between stages. The stage is now written once as tspc_div_stage.

## Results

The tspc_div_range bench releases rst from a kit buffer on a falling clock edge, half a period before the next rising edge. The reset figure is the time from that next rising edge to the first rising edge of out, less the clock-to-output delay of the second output edge, in input periods. The ratio figures are taken from the second output edge after release onwards. All figures are from the schematic.

| corner | run | reset 6 / 7 / 8 at 225 MHz | reset 6 / 7 / 8 at 1 GHz | ratio 6 / 7 / 8 at 1 GHz | ratio 6 / 7 / 8 at 100 MHz | power at 300 MHz | clock to out at 300 MHz |
|---|---|---|---|---|---|---|---|
| tt | signoff sim | 6.0007 / 7.0005 / 7.9996 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 39.3 uW | 409 ps |
| slow | signoff sim | 6.0003 / 7.0001 / 7.9998 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0001 / 8.0000 | 34.6 uW | 544 ps |
| fast | signoff sim | 6.0000 / 7.0004 / 7.9999 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 44.9 uW | 290 ps |
| slowcold | tools/deck.tcl | 6.0000 / 6.9999 / 8.0001 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 33.7 uW | 542 ps |
| fasthot | tools/deck.tcl | 6.0007 / 7.0001 / 7.9999 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0000 / 8.0000 | 6.0000 / 7.0002 / 8.0001 | 38.7 uW | 356 ps |

The bench runs 20 ps steps at 1 GHz and about 55 steps a period at the lower rates, so the 100 MHz ratios carry up to 0.0002 of interpolation error, and the clock-to-output delay reads about 30 ps longer than with 10 ps steps (409 against 381 ps at tt). It took 352 s at tt, 334 s at slow, 331 s at slowcold and 442 s at fasthot on a shared machine. The datasheet gave 0.04 mW at 300 MHz before the reset stage was added, against a budget of 0.5 mW.
