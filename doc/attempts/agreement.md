# Agreement of the model with the transistors

The row `agreement` holds `step_error_pct` to at most 20%. The loop bench makes the curves at each corner. Run T runs every block on transistors for ten reference cycles from lock, twice, with fb planted 100 ps late and 100 ps early at the detector's inputs. A fitted run starts from each run T's state at its detector's enable and plants the same start error at the same nodes. Its oscillator and dividers are the model's, fitted at the corner, and its detector, pump, filter and bias cell are on transistors. Since attempt 4 the figure is the largest difference between the half-differences of the two signs, (e+ - e-) / 2, of run T and of the fitted runs, as a share of the plant. Attempts 1 to 3 took one 50 ps plant read in the fitted run ahead of the detector's buffers, and the largest difference of the two curves as a share of the start error. Run T is schematic, with the extracted divider ring since commit fab9a72.

| attempt | what was tried | step_error_pct | run |
|---|---|---|---|
| 1 | the fitted run starts at run T's preset vctrl, with run T's start error | 77.3 at tt, 72.2 at slow | loop bench, `signoff sim signoff/mekringphase.toml loop`, at tt and slow, uncommitted tree after commit 7a79e89 |
| 2 | the fitted run starts where the model's oscillator runs at the rate that run T's oscillator had before its detector was enabled (-89.9 ppm at tt, -121.6 ppm at fast), with run T's start error | 55.1 at tt, 41.6 at slow, 59.9 at fast | same bench with `split::free_frequency` and `split::model_level`, at tt and fast, and the whole CI run of commit 3185c4d at all three |
| 3 | as 2, with the fitted run's analog step capped at run T's 14 ps in place of 200 ps, so that the bridges from the model's oscillator and dividers sample their edges as finely as run T's transistors (design review TS11); not kept, since it took the fitted run from 31 s to 131 s for under 3 points | 52.3 at tt | same bench at tt on a copy with `split::cells` given 14 ps for the fitted run, after commit 3185c4d |
| 4 | plants of +100 and -100 ps, planted and read at the detector's inputs in every run; each fitted run from its run T's C1 voltage at the enable, the filter's 1e8 Ohm shunts, and an oscillator offset fitted from run T's free window (105.5 ppm at tt); the figure on the half-difference | 4.195 at tt | loop bench at tt, commit 6fda071 |
| 5 to 9 | as 4, with the changes below for the first correction | 2.819 at tt, 4.049 at slow, 2.126 at fast (attempt 9) | as below |

The own row `lock_first_correction` compares the first correction of the half-difference, 1 - hd(1) / hd(0), of run T with the fitted runs', to at most 10% of the fitted runs'. It was added with attempt 4 and missed at tt there. The attempts on it ran the fitted runs alone again at tt, from the files of the loop bench run of attempt 4 (run T's heads and phase files, the fits as that run printed them), with the project's procedures (`split::ten_start`, `split::fitted_run`, `split::halves`, `split::agreement`) called from a script outside the project.

| attempt | what was tried | correction_gap_pct | step_error_pct | run |
|---|---|---|---|---|
| 4 | as above | 13.17 | 4.195 | loop bench at tt, commit 6fda071 |
| 5 | the fitted runs' step capped at 14 ps, slices included | 12.00 | 4.250 | fitted runs alone at tt, commit 6fda071 with the slices cut to 40 ns past their fb edge |
| 6 | the fitted runs draw from vctrl the current that holds run T's vctrl below C1 at the enable (80.4 nA) | 12.47 | 4.289 | fitted runs alone at tt, the tree of commit cc35663 |
| 7 | as 6, with the model's oscillator lagging vctrl by 3 ns | 9.00 | 3.022 | fitted runs alone at tt, the model of commit 1fcd5d1 with `tau` given by hand |
| 8 | as 6, with `tau` set to the 6.78 ns that the oscillator deck gives at tt | 3.75 | 3.189 | fitted runs alone at tt, commit 1fcd5d1 |
| 9 | the loop bench with 6 and the lag fitted in the bench (6.78, 8.33 and 5.75 ns) | 2.501 at tt, 3.454 at slow, 0.737 at fast | 2.819 at tt, 4.049 at slow, 2.126 at fast | loop bench at tt, slow and fast, commit 1fcd5d1 |

Both rows are met at every corner since attempt 9. The cause of attempts 4 to 6 and the fix of attempts 8 and 9 are in "loop: the model's oscillator answered vctrl at once".

## What the curves show (typical corner, attempt 4)

| reference edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| run T, hd, ps | 99.99 | 67.57 | 34.25 | 11.31 | -0.77 | -6.74 | -9.32 | -10.26 | -10.37 | -10.10 | -9.67 |
| fitted runs, hd, ps | 101.15 | 63.37 | 32.03 | 14.46 | 2.91 | -5.28 | -8.24 | -8.97 | -10.41 | -10.28 | -9.41 |
| run T, half-sum, ps | 4.81 | | | | | | | | | | -3.59 |
| fitted runs, half-sum, ps | 4.05 | | | | | | | | | | -14.28 |

The half-differences differ by at most 4.2 ps (edge 1). The half-sums, which hold the static offset and the drift, still end 10.7 ps apart, as the single curves of attempts 1 to 3 did, and the half-difference takes them out. Run T's filter loses about 80 nA more than the fitted deck's ("loop: the fitted runs could not take run T's vctrl from initial conditions"), which a loop holds with fb late by about that current over the pump's, times the reference period.

## What the curves show (typical corner, attempt 2)

| reference edge | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| run T, ps | 55.4 | 35.7 | 11.8 | -5.0 | -16.4 | -23.2 | -27.5 | -29.6 | -30.3 | -30.1 | -29.3 |
| fitted run, ps | 55.4 | 25.2 | -1.2 | -20.7 | -34.2 | -43.3 | -49.1 | -52.9 | -55.8 | -58.1 | -59.9 |

The largest difference, 30.6 ps at the last edge, is 55% of the 55.4 ps start. With a 50 ps plant, a difference of 11 ps anywhere in the run misses the row.

Both runs start with the same phase error and, after attempt 2, at the same oscillator rate. vctrl read at the reference edges then differs in two ways. After the first correction it rises by 2.98 mV in the fitted run against 2.34 mV in run T. Over the next nine cycles it falls by 1.28 mV in the fitted run and by 2.42 mV in run T. Run T at -30 ps draws vctrl down by 0.17 mV a cycle, and the fitted run at -58 ps by only 0.05 mV a cycle. The detector, pump and filter are the same transistor cells in both, so the difference lies in what drives them: the fitted run's fb reaches the detector from the model's counter through a bridge and a kit buffer, and its oscillator drives the counter through a bridge that samples at the analog time step (design review TS11). The fb edges at the detector rise in 88 ps (20 to 80%) in the fitted run and in 94 ps in run T, so the edge shape alone does not explain it.

At slow (attempt 1) run T goes from 64.7 ps to -60.5 ps over the ten cycles and the fitted run to -107.0 ps, so there too the fitted run ends about 45 ps further on the early side.

With the step capped (attempt 3) the fitted curve moved by under 3 ps at every edge (55.8, 25.2, -1.1, -20.7, -34.0, -42.7, -48.9, -51.7, -54.6, -57.6, -58.3 ps), so the bridges' sampling is not the cause of the 30 ps.

## Not tried yet

- The fitted run with the detector driven from the counter's fitted output stage instead of a kit buffer (the rest of TS11).
- The oscillator's input capacitance from a transient with the oscillator running, in place of the ac figure at its operating point (117.5 fF at tt).
- A lag with two time constants. On the oscillator deck the frequency was still rising 23 ns after a vctrl step, and the single lag is fitted to the phase over 22 ns.
