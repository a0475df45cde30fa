# model: pump gain where the locked loop works

## Symptom

The model bench gave the loop's bandwidth from a pump gain of 0.756 to 0.862 (whole CI run of commit 8e0f807), while the spur bench found 1.08 of the programmed current within 50 ps of lock at slow. The pump table boosted the code by the inverse of the bench's figure, so the locked loop ran near 2.57 MHz at slow while the model reported 1.81 MHz (the design review of the built loop, B5).

## Cause

fit::pump draws one line on each side through the charges from 0.08 to 1.05 ns away from the zero-charge point. Those offsets lie where the pump loses charge to its switch and array nodes, and the locked loop never works there. Within 0.1 ns of the zero-charge point the level shifters' delay stretches the pulses, and the delivered charge per picosecond is 12 to 31% higher than the large-offset slope (results below).

## Fix

The walk now also offsets fb by ±50 ps, and ±0.4 and ±0.5 ns in place of ±0.45 ns. fit::pump_small takes one line through every charge within 0.1 ns of the zero-charge point, and L(s), bandwidth_mhz and phase_margin_deg use that gain. The line through the larger offsets is kept as the large-signal gain (fit_pump_gain_large, the mean of both sides) for the behavioural pump of the cold starts, and pump_gain is still printed from it. The behavioural pump also follows the up and dn currents against vctrl from the compliance ramps, fitted every 0.1 V from 0.3 to 2.2 V, in place of a full current that fell to zero over 50 mV at the 90% points. The extra walk offsets place the detector's wide threshold between 0.4 and 0.5 ns at tt, where it lay on the 0.45 ns offset before.

## Results

Model bench, `signoff sim signoff/mekringphase.toml model --corner C`, fits from the schematic blocks with the divider ring from its extracted layout, and bandwidth, margin and cold start from the model fitted to them. The pump table is the one in the tree, generated at commit c7b8b18 with the delivered-charge boost. tt ran at commit b788709, slow and fast at 94e9eb2 (the same bench and model).

| figure | tt | slow | fast |
|---|---|---|---|
| fit_pump_gain_small | 1.0194 | 1.0023 | 0.9889 |
| fit_pump_gain_large (up, dn) | 0.8269 (0.8256, 0.8281) | 0.7631 (0.7668, 0.7594) | 0.8795 (0.8700, 0.8890) |
| fit_pump_offset_s | -0.7 ps | -2.3 ps | +23.0 ps |
| fit_pfd_wide_s less fit_pfd_reset_s | 0.450 ns | 0.450 ns | 0.350 ns |
| up current at 0.4, 2.0, 2.2 V (share of 1.2 V) | 0.980, 0.949, 0.735 | 0.987, 0.745, 0.392 | 0.979, 0.960, 0.953 |
| dn current at 0.3, 0.4, 2.0 V | 0.947, 1.008, 0.990 | 0.859, 0.976, 0.990 | 1.007, 1.028, 0.994 |
| pump code at ratios 24, 28, 32 | 13, 13, 13 | 15, 15, 15 | 10, 10, 9 |
| bandwidth_mhz at 24, 28, 32 | 2.3650, 2.4058, 2.3751 | 2.3513, 2.3816, 2.3602 | 2.0294, 2.0276, 1.8533 |
| phase_margin_deg | 60.783, 60.713, 61.003 | 61.082, 60.982, 61.202 | 61.271, 61.436, 61.954 |
| pump_gain | 0.8256 | 0.7594 | 0.8700 |
| cold_lock_us, every start | 30.094 | 30.307 | 29.961 |
| processor minutes (user and system) | 7.42, and 6.57 at 95d1696 | 7.46 | 8.25 |

With the near-lock gain every corner and ratio lies inside 1.5 to 2.5 MHz, but tt and slow come within 0.1 MHz of the top, because the table's boost now counts twice. The same fits with the codes of the table before the boost (10, 13 and 8 at tt, slow and fast, pump table delivered charge note), computed with fit::crossover outside the bench, give 1.877 to 1.910 MHz at tt, 2.070 to 2.096 MHz at slow and 1.677 to 1.679 MHz at fast, with 61.9 to 63.3 degrees. A table that corrects the oscillator's gain alone is expected to land near those figures.

The fast run took 44.5 s for the walk of 16 offsets, and the bench 8.25 processor minutes, against 414 s and 490 s in the runs of the model processor time note. These runs shared the machine with two transistor closing runs and other work (load 3 to 5 on 8 cores), so the comparison is loose. The bench at commit 95d1696, which reads the run summaries through loopmodel::summary, gave every printed figure at tt again digit for digit, in 6.57 processor minutes with a walk of 41.6 s. The walk's four extra cycles cost about 12 s a corner at this load.

## Open

pump_gain still judges the large-signal figure and misses its row at tt (0.826) and slow (0.759). The ramps hold up or dn steadily at the walk's pump code, so the curve against vctrl does not show the charge lost in short pulses at the ends of the range, and it is scaled by the large-signal gain measured at the vctrl the walk runs at.
