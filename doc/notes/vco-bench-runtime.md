# vco bench: run time

The vco bench measures all 32 band codes at vctrl = 0.6, 1.1, 1.3 and 1.8 V, one transient for each code and level, after a short probe that sizes every run. CI runs it at three corners and again at three corners under the band-bank fault, so its slow corner sets a large share of CI's wall time.

## Cause

Each of the 160 runs of the previous bench began with an operating point, and at the slow corner every one of them needed dynamic gmin stepping (about 620 Newton iterations) although the bench loaded stored node voltages as `.nodeset`. With Sparse 1.3 the `.nodeset` made each of these iterations about three times as expensive, so an operating point cost 2.7 s at slow against 2.2 s for the transient that followed it. The bench took 428 s at tt, 940 s at slow and 464 s at fast.

The transient itself is fixed by the measurement. A run holds 0.4 ns plus about 5.5 periods at 50 steps a period, close to 280 time points of 3.6 Newton iterations each. The deck holds about 130 PSP devices, 28 HBTs and 28 rppd resistors, and an iteration takes 1.3 to 1.7 ms at slow on this machine.

## Fix

| item | before | now |
|---|---|---|
| linear solver | Sparse 1.3 | KLU |
| operating point | stored node voltages as `.nodeset`, direct iteration, then gmin falling tenfold a step | no stored voltages, no direct iteration (`noopiter`), gmin falling a thousandfold a step (`gminfactor=1000`) |
| Newton iterations of one operating point at slow | about 620 | about 320 |
| probe | all 32 codes at 0.6 V, 5 ns | codes 0 and 31 at 0.6 and 1.8 V, and code 31 with each bank bit low alone at 0.6 V, 4 ns |
| slowest period of an unprobed band | its own probe | code 31's period plus the step of every bank bit that is low |
| time step | the band's 0.6 V period over 50 at every level, so 43 to 47 steps a cycle at 1.1 to 1.8 V | each level's own estimated period over 51, and a run that holds fewer than 50 steps a measured period is run again finer |
| window | 0.4 ns plus 5.5 periods at 0.6 V | 0.4 ns plus 1.25 periods at 0.6 V, then 4.25 periods of the level |

The estimated period of a level takes the frequency as linear in vctrl, with the rise over the window spread linearly over the codes between codes 0 and 31. The summed period of an unprobed band comes out up to 2 % short at the lowest codes (1.4 % at slow and 0.8 % at tt against the 0.6 V frequencies of the previous bench), probably because a closed switch's on-resistance hides less of its capacitor at a lower frequency. The short estimate only makes the step finer, and the spare quarter period covers the window. KLU gives the same waveform as Sparse 1.3 to within 5 nV. It refuses `.nodeset` and `.ic` in this ngspice. Without stored voltages no operating point of this deck converges by direct iteration at any corner, and at slow it does not with them either, so direct iteration is skipped.

Two ways of avoiding the operating points altogether were tried and dropped.

- One operating point per level and `uic` from its node voltages as `.ic`. The `.ic` lines reach netlist nodes only, so the internal nodes of every HBT start at 0 V, and the self-heating of xvco.xqot goes to NaN at 0.19 ns. Without `uic` the `.ic` values still need gmin stepping (about 250 iterations at slow) and save nothing.
- One transient per level that steps the band bits. A band bit's level shifter drives its switch gates slowly. At slow, bl4 needs more than 5 ns to fall halfway after b4 rises and more than 25 ns to rise again, so every segment would need tens of periods to settle.

Measuring over two periods instead of three would save about a sixth of the transient time, but it moved the Kvco / f of single bands by up to 1.75 % at slow, so three periods are kept.

## Results

| corner | ngspice seconds, before and now | f_low_ghz | f_high_ghz | worst band_overlap_pct | kvco_rel |
|---|---|---|---|---|---|
| tt | 428, 407 | 0.6685, 0.6686 | 1.6938, 1.6940 | 10.371, 10.367 | 0.1146 to 0.1196, 0.1154 to 0.1201 |
| slow | 940, 407 | 0.5595, 0.5595 | 1.3593, 1.3594 | 7.547, 7.553 | 0.0913 to 0.0967, 0.0903 to 0.0970 |
| fast | 464, 488 | 0.8118, 0.8118 | 2.1125, 2.1122 | 13.85, 13.835 | 0.1419 to 0.1468, 0.1421 to 0.1470 |

Both columns of each pair come from `signoff sim` on the schematic of the vco and bias cells, the earlier one with the bench at commit eab3fc6 and the later one at commit 3af5cdc. Every new run had a second bench of the same size running beside it on a machine that was already fully loaded. The worst overlap is between bands 30 and 31 at every corner.

The frequencies and overlaps agree within 0.1 %. Kvco / f moves by up to 1.1 % at the ends of its range, which is about the accuracy of either bench. Runs of bands 0 and 31 at slow with 250 steps a period, measured over periods 5 to 12, give Kvco / f of 0.0971 and 0.0917. This bench gives 0.0961 and 0.0903 there, and the previous one gave 0.0913 for band 31. At 51 steps a period every frequency comes out about 0.1 % low, and the period is not quite settled over the measured periods, so Kvco / f, which rests on two frequencies 2 % apart, carries an error of 1 to 1.5 % in either bench.

With the band-bank fault applied to a copy of the tree, the bench ran to its end at every corner and osc_overlap failed on the gap between bands 15 and 16.

| corner | worst band_overlap_pct with the fault | ngspice seconds |
|---|---|---|
| tt | -7.341 (bands 15 and 16) | 409 |
| slow | -8.987 (bands 15 and 16) | 403 |
| fast | -4.755 (bands 15 and 16) | 497 |

Only the slow corner got faster. At tt the stored node voltages let the previous bench's operating points converge by direct iteration in about 25 iterations, whereas KLU now spends about 200 on gmin stepping, and stepping each level for its own period adds a few percent of time points at 1.1 to 1.8 V. The bench still takes 7 to 8 minutes a corner on this machine with a second bench beside it, against the 4 minutes that CI's budget asks for at slow. The transient time points are now about three quarters of the cost at slow, and fewer of them would need a shorter window and thus a less settled period, which the Kvco / f figures above cannot afford.
