# loop: the model's oscillator answered vctrl at once

With both signs planted at the detector and the fitted runs started from run T's state, the half-differences of run T and the fitted runs agreed within 4.2 ps at tt, but the fitted runs' first correction was 37.3% against run T's 32.4%, which missed the 10% of `lock_first_correction` (13.2%).

## Cause

The Verilog-A oscillator takes its frequency from vctrl at every time point, while the transistor oscillator follows vctrl through its converter (xmv into the vcp mirror) and the ring's bias. In run T at tt the pump's first pulse lifts vctrl by about 35 mV, and the oscillator's frequency reached the model's figure for that vctrl only about 6.5 ns later (+0.1, +0.7, +1.5, +2.4 and +2.9 MHz over the first five periods against +4.8 MHz at once in the model). On the oscillator deck alone, a 60 mV step of vctrl at 1.2 V moved the frequency by 41% of the step's final change in 3.3 ns and 77% in 8.3 ns, with a slow tail that was still rising 23 ns after the step. The first correction is mostly that vctrl pulse decaying through R1 and C2 (about 10 ns), so a model that follows at once gains phase sooner.

Neither the time step nor the start explained it. The fitted runs with their step capped at 14 ps moved the gap from 13.3% to 12.0%, and holding run T's vctrl as well as C1 (the leak below) moved it to 12.5%.

## Fix

The oscillator model has a first-order lag `tau` on its control, 0 by default. The model bench now fits it too and takes it into its open loop and cold starts (model oscillator lag note). The loop bench's oscillator deck adds a fourth transient in which vctrl steps by 60 mV at 16 ns (`split::oscillator_deck`). `split::lag` takes the phase that the transistor oscillator gains over the 22 ns after the step and finds the `tau` with which the fitted static gain (the three-point quadratic from 1.2 to 1.26 V) gains the same, less the 1 kOhm drive's RC. The window is the first correction's time scale, so the slow tail counts only as far as it acts there. At tt `tau` is 6.78 ns (`fit_vco_lag_ns`). A behavioural preset loop of 1.5 us run with the model before and after this change wrote the same vctrl and event files, byte for byte.

## Results

Fitted runs only, run again at tt from the files of the loop bench run of commit 6fda071 (run T's heads and phase files, the fits as printed), with the C1 and vctrl start of commit cc35663.

| model oscillator | fitted first correction | correction_gap_pct | step_error_pct | fitted half-sum at the end |
|---|---|---|---|---|
| no lag, C1 start only (the bench run) | 37.34% | 13.17 | 4.195 | -14.28 ps |
| no lag, C1 and vctrl start | 37.04% | 12.47 | 4.289 | -2.66 ps |
| tau 3 ns | 35.63% | 9.00 | 3.022 | -2.09 ps |
| tau 6.78 ns, as fitted | 31.25% | 3.75 | 3.189 | -1.60 ps |

Run T's first correction is 32.42% and its half-sum ends at -3.59 ps. With the lag fitted in the bench (6.78, 8.33 and 5.75 ns at tt, slow and fast) `correction_gap_pct` is 2.50, 3.45 and 0.74 and `step_error_pct` 2.82, 4.05 and 2.13, loop bench on commit 1fcd5d1 ("loop: the closed loop in two runs", Results). Run S takes the same lag, which moved `settle_error_ps` at tt from 43.14 to 42.83 ps.

The frequency offset of the fitted runs is still fitted against the static curve over run T's free window, where vctrl sags by about 10 uV/ns. Fitted against vctrl lagged by the same `tau`, it would be 17, 19 and 15 ppm lower at tt, slow and fast (run T's head waves of the runs above). That moves the half-sums and not the half-difference that the rows judge, and it was not run.

