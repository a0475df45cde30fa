# Divider ring benches: processor time

The ilfd, phases and ring benches spend nearly all their processor time in ngspice, on decks that hold the divider ring. The free-running runs of the trim search and of the ring bench are made on a deck without the oscillator, and a free run without an estimate of its frequency runs 26 ns at once above code 16. Every other deck, window and time step is as it was.

## Free-running deck

The free deck places the ring and the bias cell first, as every ring deck does, then what the disabled oscillator puts on the ring's nets, cml_div2 and the lane loads (see the note on the divider ring benches). The disabled oscillator is kept as its 0.6 kOhm rppd loads and output-pair collectors on outp and outn with 15 fF of wire each, and the switch that holds its mirror input low on ivco.

At tt and trim code 16 (13 ns, the header of the ilfd bench's own tt run), the deck with the whole disabled oscillator took 11.5 s of processor time (4358 iterations, 10.3 s of analysis) and the free deck 8.3 s (4139 iterations, 7.5 s of analysis), run one after the other. The ring core ran at 444.6536 and 444.6534 MHz.

Without mismatch every figure is unchanged. In a mismatch sample the free deck's cml_div2, lane buffers and oscillator loads draw other mismatch values than those of the whole deck, because the oscillator no longer comes before them. Over the ten samples at tt, trim_free_mhz moved by up to 0.26 MHz (0.04%, samples 2 and 8), and every other figure stayed as it was, trim codes, bands and spacing errors included.

With mismatch at slow, which no row runs, the free deck at code 16 failed its operating point with every solver set in samples 3 and 6 (`signoff sim signoff/mekringphase.toml phases --corner slow`, commit ff16cbf, which also ran the ten samples at slow). For sample 3 the deck with the whole disabled oscillator converged with the first solver set. A row that adds mismatch samples at slow must look at this first.

## Free runs without an estimate

The trim search starts at code 16 with no code measured, and the ring bench measures codes 0 and 31 with none. Such a run lasts 13 ns, and a run that holds fewer than three periods after 4 ns is run again at twice its length. Code 31 was run again at 26 ns at every corner in the CI run of commit da5ec0d, so a code above 16 without an estimate now runs 26 ns at once, which is the same deck as that second run.

Code 16 at slow is also run twice (360 MHz, two periods after 4 ns in 13 ns), but at tt and fast its figure comes from the 13 ns run. The free-running period is the mean of every whole period from 4 ns to the end of the run, so one length for every corner would move that figure, and the 13 ns run stays.

## Cuts left out

| candidate | measured | result |
|---|---|---|
| free runs of 4 ns and 4.2 or 4.5 estimated periods, in place of five | waves of the CI run of da5ec0d cut short and measured again | free_mhz moved by up to 0.28 MHz at tt and 0.62 MHz at slow |
| oscillator runs of 2 ns and 5.2 periods, in place of five floor periods | same | frequencies moved by up to 1.4 parts in 10^4, which moves vctrl_v in its fourth decimal |
| operating point by direct iteration before gmin stepping | free deck, trim 16, tt | 1210 operating-point iterations against 709 |
| saving only the written vectors | same | 8.87 s against 9.06 s, inside the scatter of one deck run again (7.7 to 9.1 s) |

The free ring's core has not settled to 0.01 MHz by 4 ns, so a shorter run moves its mean period. The time step stays 12.5 ps, because cml_div2's HBTs stall at start-up at 16.7 ps. The sweeps keep their levels. A later level is judged six ring cycles after its step, before its injected frequency has fully settled, so any change ahead of it moves its figure (see the note on the ring benches' run time).

## Processor time

| bench | corner | before | after |
|---|---|---|---|
| ilfd | tt | 491.2 s | 333 s |
| ilfd | slow | 514.0 s | 349 s |
| ilfd | fast | 599.5 s | 422 s |
| phases | slow | 126.8 s | 111 s |
| phases | fast | 119.2 s | 110 s |
| phases | tt, ten mismatch samples | 1555.2 s (135.0 to 183.3 s a sample) | 1156 s (98 to 134 s a sample) |
| ring (analog configuration) | tt | 64.5 s | 23 s |
| ring (analog configuration) | slow | 58.4 s | 31 s |
| ring (analog configuration) | fast | 59.8 s | 43 s |

Processor time is that of the bench and its children. The before column is the CI run of commit da5ec0d (`signoff run`, eight benches at once, each deck one ngspice at a time). The after column is `processor_min` of `signoff sim` runs with one or two ngspice processes at once, at commit ff16cbf for ilfd and at fedd53c for phases and the ring bench. The two commits run the same decks in ilfd and phases. The ring bench at tt took 35 s at ff16cbf.

The two columns were taken under different loads, and the load moves a bench's processor time more than the change does. The ilfd bench at tt before the change (commit f6141a1, `signoff sim`, beside one other bench) took 535 s, more than in the CI run, and its six sweeps, the same decks in both runs, took 333 s of analysis there against 230 s in the after run. The saving is therefore given by the decks themselves. A free run costs 28% less (the deck comparison above), and in the CI run the free runs took 32% of the ilfd bench's analysis time at tt and 48% of that of phases sample 1, so at the CI run's load the ilfd bench is expected about 9% lower, a phases run about 13% lower and the ring bench about 45% lower (two runs in place of three, on the smaller deck). That is about 460 s, or 7.7 core-minutes, of the CI run.

## Figures

| bench | corner | figures | before | after |
|---|---|---|---|---|
| ilfd | tt | trim codes (450, 525, 600 MHz), margin_low_pct, margin_high_pct | 16, 10, 6; 10.79, 10.49, 9.92; 11.69, 11.56, 11.67 | same |
| ilfd | slow | same | 8, 5, 1; 7.94, 8.62, 7.26; 11.84, 10.47, 9.42 | same |
| ilfd | fast | same | 25, 19, 13; 9.29, 11.48, 11.09; 10.79, 10.73, 10.26 | same |
| phases | slow | trim_code, trim_free_mhz, band_code, vctrl_v, injection_ghz, spacing_error_deg | 1, 616.66, 29, 1.2590, 1.2003, 10.63 | same |
| phases | fast | same | 13, 604.13, 15, 1.2505, 1.2000, 3.30 | same |
| phases | tt sample 1 | same | 7, 593.73, 23, 1.1516, 1.2002, 7.02 | 7, 593.72, 23, 1.1516, 1.2002, 7.02 |
| phases | tt sample 2 | same | 7, 597.64, 23, 1.2632, 1.2002, 11.02 | 7, 597.90, 23, 1.2632, 1.2002, 11.02 |
| phases | tt sample 3 | same | 5, 610.15, 23, 1.1704, 1.2000, 4.91 | 5, 610.17, 23, 1.1704, 1.2000, 4.91 |
| phases | tt sample 4 | same | 6, 606.61, 23, 1.1512, 1.2001, 11.53 | 6, 606.60, 23, 1.1512, 1.2001, 11.53 |
| phases | tt sample 5 | same | 7, 602.19, 24, 1.0488, 1.2003, 10.66 | 7, 602.18, 24, 1.0488, 1.2003, 10.66 |
| phases | tt sample 6 | same | 5, 605.02, 23, 1.2373, 1.2003, 11.59 | same |
| phases | tt sample 7 | same | 7, 611.47, 23, 1.2994, 1.1998, 7.53 | same |
| phases | tt sample 8 | same | 7, 596.70, 23, 1.2540, 1.2009, 10.60 | 7, 596.92, 23, 1.2540, 1.2009, 10.60 |
| phases | tt sample 9 | same | 5, 599.90, 23, 1.2587, 1.2002, 12.82 | 5, 599.88, 23, 1.2587, 1.2002, 12.82 |
| phases | tt sample 10 | same | 6, 605.66, 23, 1.1864, 1.2001, 6.86 | 6, 605.67, 23, 1.1864, 1.2001, 6.86 |
| ring | tt | f_code0_mhz, f_code31_mhz, cover_margin_pct | 781.86, 317.36, 29.48 | same |
| ring | slow | same | 641.23, 255.51, 6.87 | same |
| ring | fast | same | 964.67, 403.91, 10.24 | same |

The before column is the CI run of commit da5ec0d and the after column the `signoff sim` runs of the table above. Every other figure that the benches print (free_mhz of each code, lock edges, gaps, slip) is unchanged except trim_free_mhz in the samples. Every figure is from the extracted ring with the schematics of the oscillator, the bias cell and cml_div2.
