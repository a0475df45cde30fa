# vco bench: processor time

The vco bench runs one transient for every band code at vctrl = 0.6, 1.1, 1.3 and 1.8 V (128 runs), after a probe deck of 9 short runs that sizes them. CI runs it at three corners and again at three corners under the band-bank fault.

## Cause

Every run began with a cold operating point, which took dynamic gmin stepping of about 300 Newton iterations (0.5 s at tt). The transient then ran 0.4 ns plus 1.25 of the band's slowest periods before it measured 3 periods, with 1.25 periods spare, at 51 steps a period. That came to 313 time points a run on average, at about 3.6 iterations each. About 40 % of every iteration goes to the bias cell (a run at tt with the cell replaced by its output current took 2.0 s instead of 4.2 s).

## Fix

| item | before | now |
|---|---|---|
| operating point | cold at every run | the node voltages of one cold operating point at mid window are given as `.nodeset` on every net at a transistor terminal, and direct iteration converges in 15 to 25 iterations at tt and fast |
| measurement start | 0.4 ns plus 1.25 of the band's 0.6 V periods | 0.4 ns plus 0.9 of the level's own period |
| measured periods | every whole period after the start, 3 or more | exactly 2, from the first rising crossing after the start |
| run length after the start | 4.25 periods | 3.15 periods |
| time points of a band run, mean | 313 | 228 |

KLU refuses a `.nodeset` only on a node that has no diagonal matrix entry, such as a net tied only to ideal sources or only to rppd resistors (xvco.top1). At slow (125 C) direct iteration fails even from the exact node voltages, so the bench reads the probe deck's log and starts every later deck cold when gmin stepping appears there. A deck that fails from the stored voltages is run again cold.

Long runs of bands 0 and 31 at 0.6 and 1.8 V at every corner show the first period after the kick 0.2 to 2.2 % short, and every later one within 0.3 % of the settled period, falling two- to sevenfold a period. Single periods alternate by about 0.05 %, so two periods are measured.

## Results

| corner | f_low_ghz before, now | f_high_ghz before, now | worst band_overlap_pct before, now | largest frequency change | kvco_rel change | vbc_forward_v before, now | processor seconds before, now |
|---|---|---|---|---|---|---|---|
| tt | 0.6686, 0.6685 | 1.6940, 1.6916 | 10.367, 10.256 | -0.15 % | -1.3 to +0.9 % | 0.426, 0.428 | 407, 235 |
| slow | 0.5595, 0.5594 | 1.3594, 1.3585 | 7.553, 7.516 | -0.07 % | -1.1 to +0.6 % | 0.467, 0.472 | 407, 345 |
| fast | 0.8118, 0.8117 | 2.1122, 2.1084 | 13.835, 13.708 | -0.18 % | -1.9 to +0.5 % | 0.383, 0.384 | 488, 272 |

All figures are from the schematic of the vco and bias cells. The earlier figures are from `signoff sim` with the bench at commit 3af5cdc. The new tt and slow figures are from `signoff sim` with this bench, and the fast figures from the same bench run directly on the corner header. The earlier times are ngspice seconds beside a second bench; the new ones are the bench's user and system time on a machine with a load average of 4 to 7 on 8 cores, which moves them by up to 30 % from run to run (slow took 255 s in an earlier run). Every band frequency is lower by 0.01 to 0.18 %, because the window now lies earlier in the settling. The worst overlap is still between bands 30 and 31.

With the band-bank fault on a copy of the cells, osc_overlap failed on bands 15 and 16 at -7.401 % at tt, -9.006 % at slow and (run pending when this note was written) at fast.

## Not reached

The aim was 3 processor minutes a corner, and the bench takes 4 to 6. The bias cell's share of every iteration is the largest cost left. Feeding the oscillator from a current source at the bias cell's output current cut a tt run to 157 s, with every frequency within 0.18 % of the earlier figures, but it takes the bias cell out of the transients and puts an ideal source between two blocks, so it is not done.
