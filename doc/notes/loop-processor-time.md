# loop, spur and drift: processor time of the code searches and operating points

The loop, spur and drift benches spend most of their processor time in transients whose windows and steps are set by their figures (run T, run S, the chain's lock runs, the spur walk and the drift ring runs). Two costs did not come from any figure: the operating points of the transistor decks, and the number of block decks that the band and trim searches ran. Both are now lower, and every wave that the benches write is the same file, byte for byte, as before.

## Operating points

Every deck that goes through `pll::simulate` starts on the first solver set. That set now carries `noopiter`, so ngspice goes straight to dynamic gmin stepping. Newton's direct run from the bias nodesets converged on none of the loop, spur and drift decks of the CI run of commit da5ec0d. It ended after its 500 iterations, or on the band and oscillator decks at slow after about 12, and every deck log then shows gmin stepping. Dynamic gmin stepping sets every node voltage and state to zero before its first step, so it reaches the same point whatever the direct run ended at. The later solver sets still try Newton first. The drift decks and the ring decks (`ring::transient`) set `noopiter` in their own text already and run as before.

The model bench's bias start deck at tt is the one deck whose direct run converged (in 45 iterations). It now takes gmin stepping, and its wave moves by at most 0.15 uV on ok. Its figure and every other figure of the model bench at tt are unchanged, and every other wave of that bench is the same file as in a run of the same commit with the earlier solver set.

| deck, tt | operating-point iterations before | now |
|---|---|---|
| band search deck | 686 | 185 |
| trim search deck | 1390 | 889 |
| oscillator deck (ac and three transients) | 2260 | 740 |
| chain, direct run | 1304 | 803 |
| chain, lock runs | 1481 | 980 |
| run T | 1457 | 956 |
| run S and the fitted run (`loopmodel::run`, own options) | 1222 to 1248 | unchanged |

At slow and fast the savings are the same 500 a deck, except on the band and oscillator decks at slow, where the direct run had stopped early.

A deck whose circuit already had an operating point in the bench run could also start from that point with direct iteration alone (commit 818c5d6, reverted). That part is not taken. In the runs recorded with that commit (tt, this machine) it moved settle_error_ps from 43.48 to 43.51, settle_last_error_ps from 27.07 to 26.94, step_error_pct from 51.97 to 52.15 and the spur bench's kvco_mhz_per_v from 140.00 to 139.99, because a start within the convergence tolerance moves the phase of a frequency window. At slow (125 C) direct iteration did not converge from any kept point, so every family there paid a failed start and saved nothing.

## Code searches

The band search of the loop and spur benches and the loop's trim search measured codes 0 and 31 first and then interpolated, four to seven block decks a search. They now start at the typical corner's codes (band 23, trim 7) with `pll::search_from`. It takes one step toward the target, then secant steps in log frequency until two neighbouring codes bracket the target, and takes the nearer of the two with the rule of `pll::search`. On a monotonic code table both searches end on the same pair of codes, and the chosen code's deck is the same deck, so its frequency and everything after it are unchanged. A table that is not monotonic in the given direction (band rising, trim falling) stops the bench.

| search | tt, before and now | slow | fast |
|---|---|---|---|
| loop and spur band (decks a search) | 6, 2 | 4, 4 | 7, 4 |
| loop trim | 6, 2 | 4, 4 | 6, 5 |
| drift trim at -40 C | 7, 3 | | |

The drift bench's band search at -40 C keeps its probes from both ends. A drift band run is cut short from the frequency of the nearest lower code already run, so another order of probes would change the chosen code's own run.

## Windows and steps kept

No window or step of these benches was cut, because every candidate either failed at a corner or moved a printed figure. The band decks could end at 10 ns in place of 14 ns at tt and fast with the same codes, but band 0 at slow gives only three whole periods after 4 ns in 10 ns (the CI run's band waves, cut at 10 ns and measured from 4 ns). The trim deck's free-ring frequency at the chosen code is fit_ring_free_ghz, and through the ring's detuning it sets fit_ring_lock_rel and run S, which moved by 0.03 ps for a 0.35 ppm change of that frequency. The chain's lock runs, the oscillator deck and run T keep their windows for the reasons given in "loop: wall and processor time of the two-run bench" (section Windows kept).

## Results

Every figure below is from `signoff sim signoff/mekringphase.toml BENCH --corner CORNER`, before from the whole CI run of commit da5ec0d and now from commit d53687f on this machine. Loop run T figures are from the schematic, run S figures from the model fitted to the schematic blocks. At every corner each figure of the loop (27), spur (34) and drift (22) benches is the same as before, and every wave file that both runs wrote is identical.

| loop figure | tt | slow | fast |
|---|---|---|---|
| band_code | 23 | 29 | 15 |
| trim_code | 7 | 1 | 13 |
| pump_code | 13 | 15 | 9 |
| fit_vco_f06_ghz | 1.12773 | 1.13600 | 1.10284 |
| fit_vco_f12_ghz | 1.20116 | 1.19399 | 1.19138 |
| fit_vco_f18_ghz | 1.29170 | 1.26355 | 1.30188 |
| fit_vco_input_ff | 117.5 | 118.4 | 117.4 |
| fit_vco_load_factor | 1.00227 | 1.00337 | 1.00177 |
| fit_ring_free_ghz | 0.5961 | 0.6138 | 0.6034 |
| fit_ring_lock_rel | 0.2753 | 0.4415 | 0.2249 |
| fit_div_delay_ps | 664.0 | 898.4 | 484.1 |
| preset_vctrl_v | 1.19202 | 1.25696 | 1.25172 |
| start_error_ps | 1275 | 1284 | 1268 |
| settle_error_ps | 43.48 | 72.87 | 11.86 |
| settle_last_error_ps | 27.07 | 33.69 | 7.027 |
| settle_vctrl_v | 1.1912 | 1.2572 | 1.2524 |
| lock_error_ps | 34.55 | 23 | 46.19 |
| count_error | 0.003888 | 0.004348 | 0.000853 |
| correction_ok | 1 | 1 | 1 |
| power_mw | 14.4 | 13.16 | 15.98 |
| ilfd_ring_mw | 0.772 | 0.7149 | 0.889 |
| ten_start_error_ps | 54.36 | 36.77 | 55.68 |
| ten_preset_offset_ps | 4.363 | -13.23 | 5.677 |
| ten_buffer_ps | 97.27 | 126 | 77.47 |
| ten_start_frequency_ppm | -74.43 | -220.2 | -170.1 |
| same_start_vctrl_v | 1.19083 | 1.25363 | 1.25027 |
| step_error_pct | 51.97 | 68.75 | 57.41 |

| spur figure | tt | slow | fast |
|---|---|---|---|
| band_code | 23 | 29 | 15 |
| lock_vctrl_v | 1.2114 | 1.2933 | 1.2641 |
| kvco_mhz_per_v | 140.00 | 110.97 | 171.99 |
| lock_offset_ps | -3.64 | -9.29 | 14.22 |
| walk_lead_ripple_h1_uv | 4590.148 | 4445.732 | 4940.217 |
| ref_spur_dbc | -78.17 | -62.06 | -73.91 |

| drift figure (tt) | -40 to 125 C | 125 to -40 C |
|---|---|---|
| band and trim codes | 23, 6 | 24, 7 |
| trim_f_mhz | 592.33 | 612.63 |
| vctrl_needed_v | 1.4758 | 0.8854 |
| ring_slip_cycles | 0.0004 | 0.0099 |
| ring_detune_pct | -4.43 | 3.68 |

## Times

Processor time is the bench's own and its children's (`processor_min`), in seconds. The CI run ran up to eight benches side by side, and the runs on this machine ran two of them at a time beside other jobs (load 2 to 5 on 8 cores), so each pair of numbers also holds a difference of load.

| bench, corner | CI run of da5ec0d | now, commit d53687f |
|---|---|---|
| loop, tt | 956 | 781 |
| loop, slow | 886 | 812 |
| loop, fast | 1136 | 1132 |
| spur, tt | 148 | 139 |
| spur, slow | 141 | 140 |
| spur, fast | 184 | 144 |
| drift | 238 | 218 |
| model, tt (commit eca9f95 now) | 429 | 365 |

The benches before this change were also run on this machine, on a copy of the same tree with the earlier `benches/lib/pll.tcl`, `benches/loop.tcl`, `benches/spur.tcl` and `benches/drift.tcl` (commit f6141a1), at tt and fast. They gave the same figures and waves as the runs now. The model bench is that of commit eca9f95 in both. The saving itself is the operating-point time of the decks that both runs have and the time of the decks that only the run before has, summed over the deck logs (ngspice's analysis and elapsed times). The transients of the decks that both runs have show how far the load differed.

| bench, corner | processor time before, now | operating points of common decks | decks no longer run | transients of common decks |
|---|---|---|---|---|
| loop, tt | 965, 781 | 50.2, 28.8 | 69.8 | 829.6, 738.9 |
| loop, fast | 1453, 1132 | 157.9, 100.3 | 95.7 (35.9 for the decks new to the search) | 1178.3, 979.3 |
| spur, tt | 141, 139 | 4.0, 1.5 | 17.3 | 103.4, 118.2 |
| spur, fast | 257, 144 | 7.7, 1.3 | 32.7 (4.6 for band 23, new) | 181.5, 121.8 |
| drift | 302, 218 | 21.1, 17.2 | 37.1 | 206.9, 171.1 |
| model, tt | 547, 365 | | | |

The saving a corner is therefore about 90 s on the loop bench at tt and 120 s at fast, 20 to 35 s on the spur bench and 40 s on the drift bench, and whatever the load did to the rest. Run T will run twice once both plant signs are judged, and each of its runs saves 500 operating-point iterations (8.8 against 4.4 s at tt on this machine).
