# loop: run time of the transistor loop bench

The loop bench closes the loop at N = 32 with every block on transistors. It finds the band and trim codes at its corner, takes the pump code from the generated pump table, runs a short slice with the detector off to place the first reference edge 1.25 ns ahead of a feedback edge, and then runs the closed loop for 56 reference cycles. Every figure is judged over the last ten cycles, and the settling figure over the ten before them.

Nearly all of the time goes into the whole deck. It has about 3900 equations (about 620 PSP devices, the kit cells included, and 48 HBTs), and each time point takes four to five Newton iterations of 6 to 12 ms at one thread, depending on how busy the machine is. A 90 to 100 ns slice of the earlier bench took 6 to 8 minutes here, so its 2 us closed run at 10 ps would have taken well over an hour, not the 33 and 40 minutes once measured.

## What was cut

| item | before | now |
|---|---|---|
| band and trim codes | searched on the whole deck, 20 and 30 ns a code, about 14 codes | searched on block decks, 14 and 30 ns a code, 8 to 12 codes, interpolated in log frequency |
| slice | 100 ns, reference after 60 ns | 70 ns, reference after 40 ns |
| start error | 2.5 ns | 1.25 ns |
| closed run | 2 us | 56 reference cycles after the first edge (about 1.55 us) |
| time step | 10 ps | 16.7 ps (50 steps a cycle at 1.2 GHz), 10 ps where the deck stalls |
| saved vectors | every node | the nine that the figures use |

The band deck holds the vco and bias cells with vctrl at vpre and 45 fF on each oscillator output for the wire, the divider ring's injection input and the cml_div2 input. At the typical corner, band 0 runs at 0.7100 GHz in it against 0.7111 GHz in the whole deck. The trim deck holds the ilfd and bias cells with the injection input held at vddh through 500 Ohm, a lane load on every phase and 50 fF on each feedback output. In the whole deck the feedback period with the detector off is steady from its first edge at 28.6 ns (26.629 and 26.627 ns for the next two periods at the typical corner), so the reference can follow 40 ns of start-up.

The start error stays above the 1 ns that the lock_start row asks for. In a linear estimate of the loop (the architecture's pump, filter and gain) halving it saves about 0.4 us of the run, because the slow part of the step response scales with the start.

Saving only the nine vectors halves the memory of a 30 ns run (112 to 59 MB) and keeps the closed run from allocating 3.4 GB. It does not change the time.

## Time step

At 16.7 ps the whole deck stalls at the typical corner with band 23 and trim 8. The self-heating of an HBT goes to NaN, and the time step collapses at 14.69 ns (xbias.xq1) or 6.35 ns (xvco.xq0) with every solver set, both with the earlier pump and bias cells and with the present ones. The same deck runs at 10 ps. With trtol=1 it also runs at 16.7 ps, but takes 7791 time points for 70 ns, which costs as much as 10 ps. A run that stalls is therefore tried again at 10 ps with the same solver set, and the later decks of that bench start at 10 ps. The bench prints slice_step_ps or closed_step_ps when that happens.

Where 16.7 ps runs, it agrees with 10 ps. The slow corner's closed loop was run at both steps with the same codes (band 29, trim 2, pump 11) and judged over the last ten of its first twelve reference cycles, while the phase error was still near 1 ns, which shows a time-step error more plainly than a settled window would.

| figure, slow, cycles 3 to 12 | 16.7 ps | 10 ps | difference |
|---|---|---|---|
| worst phase error | 1027.0 ps | 1017.0 ps | 1.0 % |
| count error | 0.666 | 0.674 | 1.2 % |
| power | 11.687 mW | 11.674 mW | 0.1 % |
| divider ring power | 0.7138 mW | 0.7117 mW | 0.3 % |

The 16.7 ps figures come from the first twelve cycles of the slow run below, and the 10 ps figures from an own run outside the sign-off tool (schematic, both). The phase errors of the two runs differ by at most 13.6 ps over those cycles. The typical corner could not be compared, because 16.7 ps stalls there.

## Settling and figures

Both runs below used 50 reference cycles, before the bench went to 56. They are from the schematic, on the pump with the 12.5 uA step, the detector with the wide output and the counter with its reset. The fast corner was not run.

| figure | tt | slow |
|---|---|---|
| band, trim and pump codes | 23, 8, 11 | 29, 2, 11 |
| time step | 10 ps (16.7 ps stalled) | 16.7 ps |
| start_error_ps | 1103 | 1074 |
| first edge below 200 ps | 15 (400 ns) | 25 (667 ns) |
| first edge below 100 ps | 25 (667 ns) | 33 (880 ns) |
| first edge below 50 ps | 36 (960 ns) | 41 (1093 ns) |
| worst error, cycles 21 to 30 | 130 ps | 272 ps |
| settle_error_ps (cycles 31 to 40) | 65.4 | 120.6 |
| lock_error_ps (cycles 41 to 50) | 34.8 | 46.4 |
| count_error | 0.019 | 0.047 |
| power_mw | 12.59 | 11.68 |
| ilfd_ring_mw | 0.779 | 0.713 |
| run | signoff sim, loop, tt | loop bench outside the sign-off tool, build/dev/slow.header |

At the slow corner the error first grows from 1074 to 1140 ps and then falls by about 7.5 % a cycle, so 50 cycles left 120.6 ps in the settling window and the lock_settle row failed there. With 56 cycles the settling window starts at edge 37, where this run had 75 ps, and the judged window at edge 47, where it had 26 ps. Both runs used pump code 11, which the pump table then gave for every band at ratio 2, so the slow corner's lower oscillator gain was not made up and it settled last. The table generated since from the three corners' band tables gives 10 at band 23 and 13 at band 29, so the slow corner's loop gain rises by about a fifth, and these runs are to be repeated on it.

## Times

| corner | cycles | step | slice | closed run | whole bench (wall) | ngspice | run |
|---|---|---|---|---|---|---|---|
| tt | 50 | 10 ps | 289 s | 5254 s | 96.8 min | 96.7 min | signoff sim, loop, tt |
| slow | 50 | 16.7 ps | 177 s | 3691 s | 66.5 min | 66.4 min | outside the sign-off tool |

The machine had 8 cores and a load of 5 to 10 during both runs. At 56 cycles the closed run is about 11 % longer. Neither corner comes near the 20 minutes aimed at or the 30 minutes a corner allowed, so the bench's time limit is 150 minutes. A run within 30 minutes needs the two-run form, a settling run on the fitted model and ten reference cycles on transistors started in lock, which needs rows of its own.
