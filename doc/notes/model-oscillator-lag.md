# model: the oscillator's lag in L(s) and the cold start

The transistor oscillator follows a step of vctrl with a first-order lag of 5.8 to 8.3 ns, which the loop bench has fitted since its fitted runs missed run T's first correction. The model bench took the oscillator's frequency from vctrl at once, so its L(s) left out a pole near 19 to 28 MHz. At the loop's crossover of 1.7 to 2.1 MHz that pole costs 3.5 to 6.1 degrees of phase margin, so the bench reported 62.8 to 63.0 degrees at slow in place of 56.7 to 57.0.

## Fix

The model bench now runs one more deck beside the chain: the oscillator at the band picked for ratio 2, with the 75 fF loads of its band decks, driven through 1 kOhm from 1.2 V, and vctrl stepped by 60 mV at 16 ns in a 40 ns transient. The step and its run come from the loop bench's oscillator deck (`split::step_pulse`, `split::step_control`), and `split::step_lag` fits the lag exactly as the loop bench does. It finds the time constant with which the static gain of the band decks' curve over the same step gains the phase that the edges gain in the 22 ns after the step, less the drive's RC with the oscillator's input capacitance from the ac deck. The bench prints it as `fit_vco_lag_ns`.

`fit::open_loop` requires the lag (`lag`, in seconds, 0 allowed) and takes it as one more pole, so `bandwidth_mhz` and `phase_margin_deg` include it. The same value goes to the Verilog-A oscillator of every cold start and closing as `vco_tau`. The lag is measured at one band and applied at all three ratios.

## Results

Model bench, `signoff sim signoff/mekringphase.toml model --corner C --out build/signoff/lag_C`, fits from the schematic blocks with the divider ring from its extracted layout, and bandwidth, margin and cold start from the model fitted to them. Before is commit f244299 and after is commit 74be298, each run from an export of the commit. Every other fit, band and pump code came out the same in both runs.

| figure | tt | slow | fast |
|---|---|---|---|
| band of the lag deck | 23 | 29 | 15 |
| fit_vco_lag_ns (loop bench, loop oscillator lag note) | 6.770 (6.78) | 8.280 (8.33) | 5.776 (5.75) |
| bandwidth_mhz at 24, 28, 32, before | 1.9600, 1.9937, 1.9682 | 2.0625, 2.0892, 2.0704 | 1.6786, 1.6771, 1.6779 |
| bandwidth_mhz at 24, 28, 32, after | 1.9535, 1.9869, 1.9617 | 2.0514, 2.0776, 2.0591 | 1.6757, 1.6742, 1.6750 |
| phase_margin_deg at 24, 28, 32, before | 62.775, 62.766, 62.970 | 62.903, 62.836, 63.015 | 61.914, 62.047, 62.146 |
| phase_margin_deg at 24, 28, 32, after | 58.052, 57.963, 58.226 | 56.878, 56.736, 56.967 | 58.436, 58.571, 58.669 |
| cold_lock_us, every start, before and after | 30.094 | 30.307 | 29.961 |
| processor_min, before | 7.07 | 7.10 | 7.86 |
| processor_min, after | 6.46 | 6.93 | 7.40 |
| lag deck alone (model_times.txt) | 12.1 s | 12.7 s | 14.3 s |

The margin still meets the specification's 55 degrees at every corner, with 1.7 degrees to spare at slow. The cold starts lock at the same time because the lock flag, not the phase error, sets it, while vctrl's extremes during the closings moved by up to 8 mV. The three corners ran side by side on a shared machine, so the bench's processor time varied by more than the lag deck adds (about 0.2 minutes a corner).

The filter fault (`tests/faults/filter_r1_half.patch`) still fails its row. On a patched export of commit 74be298 at tt, with the same command, R1 fitted to 10.0 kOhm and the bench gave 1.177 to 1.194 MHz and 49.39 to 49.66 degrees, so `phase_margin_typical` was missed (7.98 processor minutes).

## Leak in the loop bench

The loop bench also prints the current that its fitted runs draw from vctrl to hold run T's start (`fitted_leak_na`, the mean of both signs) and the static phase offset that current asks of the pump, the current times the reference period over the pump's programmed current (`fitted_leak_offset_ps`, positive with fb late). The loop bench was not run for this change, and the conversion is covered by the split unit tests.
