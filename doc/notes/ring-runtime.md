# Divider ring benches: run time

The ilfd and phases benches spend their time in decks that hold the extracted divider ring. Its 392 devices (210 PSP, 129 rppd, 53 cap_cmim) dominate every Newton iteration, so an oscillator run with the ring injected at a middle code costs as much as a free-ring run. Two cuts were made: the oscillator is measured on a deck of its own, and the first level of each ilfd sweep is shorter.

## Oscillator deck

The oscillator deck holds the bias cell and the oscillator alone. Each output carries the 25 fF of wire of the ring decks and 36 fF that stands for the ring's injection input and cml_div2's input. vddr is loaded with 0.66 mA for the ring and icml with the diode of cml_div2's mirror, as in the loop bench's block decks, and icp with the pump diode of the ring decks. An iteration of it costs about a quarter of one of a ring deck (1.8 s against 7.7 s for an oscillator run at tt).

The stand-in was fitted at slow, where 20 fF ran 0.33% slow at band 31 and 1.1 V. Note that a larger capacitor raised the frequency. The deck was then compared with the ring deck (ring at trim 16, injected) at every point of the ilfd model.

| corner | band | 0.5 V | 1.1 V | 2.3 V |
|---|---|---|---|---|
| tt | 0 | 0.6631 (0.6631) | 0.7027 (0.7027) | 0.8085 (0.8086) |
| tt | 31 | 1.4653 (1.4651) | 1.5500 (1.5496) | 1.7718 (1.7712) |
| slow | 0 | 0.5551 (0.5552) | 0.5830 (0.5831) | 0.6444 (0.6445) |
| slow | 31 | 1.2089 (1.2090) | 1.2659 (1.2660) | 1.3895 (1.3895) |
| fast | 0 | 0.8044 (0.8044) | 0.8624 (0.8624) | 1.0325 (1.0325) |
| fast | 31 | 1.7709 (1.7704) | 1.8960 (1.8953) | 2.2580 (2.2568) |

Frequencies are in GHz, on the oscillator deck, with the ring deck of the CI run of commit ae3fae0 in parentheses (extracted ring, schematic oscillator and bias). The largest difference is 0.05% (fast, band 31, 2.3 V).

The ilfd bench takes its band model from the oscillator deck alone, since each sweep measures its own injected frequency. The phases bench needs the oscillator at 1.2 GHz in the lock deck itself. In a mismatch sample the oscillator deck draws other values for the oscillator's devices than the ring decks, whose ring comes first, and in the CI run band 23 at 1.1 V spread from 1.1774 to 1.1928 GHz over the ten samples. The bench therefore picks the band and a first vctrl on the oscillator deck (codes 0 and 31 at 1.2 V, then the band at 1.1 and 1.3 V), runs the ring deck once at that vctrl, scales the oscillator deck's frequencies by the ratio found there and moves vctrl along the scaled slope. A band that the scale moves is planned again with another ring-deck run. The ring-deck run waits for a core that the trim search leaves idle. The phases bench thus runs one or two ring-deck oscillator runs in place of four. In both mismatch samples run, the oscillator deck picked a band next to the one that the ring deck needed (22 and 24 for 23), so each took a second ring-deck run. injection_ghz stays within 3 parts in 10^4 of 1.2 GHz, as it was.

## First ilfd level

The first level of a sweep was held 18 ns. Over 3.5 ring cycles ending at each time, every sweep at slow was locked with a phase spread of at most 0.006 cycles by 10 ns, and of 0.000 by 12 ns. At tt the high sweep at 525 MHz was the last to lock, with a spread of 0.084 cycles before 10 ns and 0.002 before 12 ns. The first level now ends at 14 ns. The later levels are unchanged.

| corner | sweep | before 10 ns | before 12 ns | before 14 ns |
|---|---|---|---|---|
| slow | low 450 MHz | 0.002 | 0.000 | 0.000 |
| slow | high 450 MHz | 0.006 | 0.000 | 0.000 |
| tt | high 450 MHz | 0.002 | 0.004 | 0.002 |
| tt | high 525 MHz | 0.084 (not locked) | 0.002 | 0.002 |
| fast | high 450 MHz | 0.002 (not locked, ratio 2.07) | 0.003 | 0.002 |
| fast | high 525 MHz | 0.030 | 0.001 | 0.001 |

Phase spread in ring cycles, from `signoff sim` runs of the ilfd bench with the oscillator deck (slow with the 18 ns level, tt and fast with the 14 ns one). The other sweeps were locked before 10 ns with a spread of at most 0.008. The first levels' injected frequencies in the 14 ns runs at tt and fast agree with the CI run's 18 ns ones within 0.02%.

A later level is judged six ring cycles after its step, when its injected frequency is still within about 0.2% of settling, and that residue depends on the phase at which the step falls. With the first level at 12 ns the frequencies of the later levels at slow moved by up to 0.25% against the 18 ns run, in either direction, while the first levels agreed within 0.01%.

## Figures

| bench | corner | figure | before | after |
|---|---|---|---|---|
| ilfd | tt | trim codes (450, 525, 600 MHz) | 16, 10, 6 | 16, 10, 6 |
| ilfd | tt | margin_low_pct | 10.87, 10.41, 9.93 | 10.79, 10.49, 9.92 |
| ilfd | tt | margin_high_pct | 11.71, 11.54, 11.76 | 11.69, 11.56, 11.67 |
| ilfd | slow | trim codes | 8, 5, 1 | 8, 5, 1 |
| ilfd | slow | margin_low_pct | 7.90, 8.66, 7.27 | 7.94, 8.62, 7.26 |
| ilfd | slow | margin_high_pct | 11.96, 10.42, 9.35 | 11.84, 10.47, 9.42 |
| ilfd | fast | trim codes | 25, 19, 13 | 25, 19, 13 |
| ilfd | fast | margin_low_pct | 9.34, 11.50, 11.02 | 9.29, 11.48, 11.09 |
| ilfd | fast | margin_high_pct | 10.70, 10.72, 10.35 | 10.79, 10.73, 10.26 |
| phases | tt sample 1 | trim, band, vctrl_v, injection_ghz, spacing_error_deg | 7, 23, 1.1500, 1.2000, 7.01 | 7, 23, 1.1516, 1.2002, 7.02 |
| phases | tt sample 2 | same | 7, 23, 1.2622, 1.2000, 11.01 | 7, 23, 1.2632, 1.2002, 11.02 |
| phases | tt, no mismatch | same | 6, 23, 1.1905, 1.1999, 6.33 | 6, 23, 1.1917, 1.2001, 6.34 |
| phases | slow | same | 1, 29, 1.2582, 1.2002, 10.63 | 1, 29, 1.2590, 1.2003, 10.63 |
| phases | fast | same | 13, 15, 1.2494, 1.1998, 3.30 | 13, 15, 1.2505, 1.2000, 3.30 |

The before column is the CI run of commit ae3fae0, except the phases bench at tt without mismatch, which CI does not run and which was run with `signoff sim` on the bench before this change. The after column is from `signoff sim` runs in this change (extracted ring, schematic oscillator, bias and cml_div2). All sweeps stayed locked at their last level. The margins move by up to 0.12 points, the later-level residue above, and the worst margin at each corner moves by at most 0.09 points (fast, high side, 10.35 to 10.26%). Samples 3 to 10 were not run.

## Processor time

| bench | corner | before | after |
|---|---|---|---|
| phases | slow | 322.5 s (246 s wall) | 152.6 s (114 s wall) |
| phases | tt, no mismatch | 131.7 s (91 s wall) | 179.2 s (113 s wall) |
| phases | fast | 191.1 s (134 s wall) | 123.8 s (85 s wall) |
| ilfd | slow | 500.5 s (274 s wall) | 385.8 s (222 s wall) |
| ilfd | tt | not run | 373.4 s (202 s wall) |
| ilfd | fast | not run | 491.7 s (268 s wall) |

Processor time is user and system time of `signoff sim` at one corner with two ngspice processes at once, on a machine of 8 cores that other runs shared (load 3 to 6). The same deck took up to 60% longer in one run than in another there, so a difference below about 20% is not measured. Iteration counts do not depend on the load. The oscillator runs of the ilfd bench at slow took 15111 iterations on the ring deck and 14785 on the oscillator deck, and its sweeps 91005 with the 18 ns level and 84180 with the 14 ns one.

The phases bench at slow gained most, because two of its ring-deck oscillator runs (band 0 and band 31 at 1.2 V) stalled with four solver sets each and passed with the fifth. These attempts took about 130 s and do not appear in the analysis times of the kept logs. Both samples ran alongside the typical run (three benches, six ngspice processes, 430.8 s for the three), and their ngspice analysis time went from 190 s and 191 s in the CI run (eight benches at once, about 20% above a lone run) to 121 s and 115 s, of which the oscillator runs took 30 s and 27 s against 54 s and 63 s.

At tt without mismatch the oscillator deck at band 0 and band 31 at 1.2 V fails its operating point (singular matrix at xbias.c2, then at xvco.ta1) with the first four solver sets and passes with the fifth. A copy of the deck with the bias cell's nodesets failed in the same way. The failed attempts took about 30 s of wall time each, so that run was slower than before. CI does not run that case. Every other oscillator deck run here (both samples, slow, fast, and the ilfd bench at every corner) passed with the first set.

With the CI run's analysis times, the oscillator runs of the two benches (1001 s) fall to about 430 s and the sweeps (1436 s) by about 7.5%, about 680 s in all, or 11 core-minutes.
