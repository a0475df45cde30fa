# loop: wall and processor time of the two-run bench

The loop bench is the longest bench of the sign-off, and run T (ten reference cycles on transistors, about 8 minutes a corner) is most of it. Before this change run T could start only after every block deck had run one after the other, about 5 to 7 minutes into the bench. The bench now runs its parts in processes of their own, each in a folder named after it, so that run T gets its preset sooner. It never runs more than three ngspice processes at once.

## Parts

| step | this process | beside it |
|---|---|---|
| codes | bias operating points, band search, oscillator deck | trim search (`trim/`) |
| chain | direct run (sel high) | lock runs at the two vctrl levels (`chain_low/`, `chain_high/`) |
| runs | run S, then the fitted runs from each run T's state | run T at both signs (`ten_plus/`, `ten_minus/`) |

A part is the bench script run as `tclsh benches/loop.tcl part NAME`. It takes its kind, its arguments and the bias nodesets from `NAME/request.tcl` and writes its figures to `NAME/result.tcl`. The lines it prints (a solver set tried again, a step fallen back) are passed on to the bench's log when it ends. A part that exits with an error stops the bench with everything that the part printed, and a result file that is missing, garbled or short of a figure fails the bench as well. When the bench fails, it first stops every part still running together with its ngspice (`split::start_part`, `split::finish_part`, `split::wait_for_file` and `split::stop_parts`, tested in tests/test_split.tcl with a stub script).

The chain deck was one ngspice run of three transients. Each transient is now a deck of its own with sel and vctrl set in its sources, in place of `alter` between the runs. The circuit and the operating point are the same.

Each run T writes its wave up to 2 ns after the first enabled reference edge to `ten_head.txt`, and then `ten_head_done.txt`. The fitted run of that sign takes its start error, the oscillator's rate before the detector is enabled and the filter's state at the enable from that head wave, so it runs while run T goes on. When a run T ends, the bench fails unless its whole wave gives the same start error, the same rate and eleven reference edges.

## Windows cut

| run | before | now | reason |
|---|---|---|---|
| chain, direct run | 20 ns | 15.5 ns | the one fb edge from 6 ns on comes at 13.76 ns (tt), 14.04 ns (slow) and 13.53 ns (fast) |
| run T, after the detector is enabled | 10.25 reference cycles | 10 reference cycles and 2 ns | the last judged reference edge and its nearest fb edge are in the wave |

In the direct run the divider delay is the oscillator-to-half delay averaged over the half edges from 5.5 ns to the stop, plus the half-to-fb delay of the fb edges from 6 ns. The half-to-fb part is the same, since the window to 15.5 ns holds the same single fb edge at every corner. The oscillator-to-half delay still creeps up by 0.5 to 0.8 ps over the run (313.2 to 314.0 ps between 6.6 and 18.5 ns at tt, 408.7 to 409.5 ps at slow, and 230.9 to 231.6 ps up to 15.5 ns at fast), so the six half edges to 15.5 ns give a mean about 0.1 ps below that of the eight edges to 20 ns (664.01 against 664.12 ps at tt and 898.38 against 898.50 ps at slow, from the 20 ns waves). Run S and the fitted run take the divider delay as the model's counter delay, and that 0.1 ps moves their figures as the results below show.

Run T's figures use the reference edges up to the last judged one and the fb edges nearest them, and in lock these lie within 100 ps of each other. The 2 ns after the last judged edge keep an fb edge up to 2 ns late in the wave. A run further out of lock than that takes the fb edge a cycle earlier and fails its rows.

## Windows kept

The chain's lock runs stay 40 ns long and are judged from 18 ns. The ring's delay behind the oscillator rings after start-up and is settled to 0.5 ps only from about 30 ns at tt and 35 ns at slow. At slow it still swings between 519 and 535 ps from 20 to 32 ns in the run at the upper level, and at fast it is within 0.5 ps from 19 ns on. A lock window that ended at 30 ns would move the ring delay by up to 0.35 ps and the oscillator's rate by up to 18 ppm (tt and slow), against the window to 40 ns in the same runs. The load factor would then move the preset vctrl by about 0.05 mV at tt and 0.13 mV at slow, and with it every run T figure.

Run T's pre-roll before the detector is enabled is kept. The counter's output is high from the start, to 12.2 ns at tt, 16.1 ns at slow and 11.7 ns at fast, so the first fb rising edge comes at 25.5, 29.2 and 25.0 ns. The first edge that the placed reference can lead is the next one, at 52.1, 55.9 and 51.7 ns. To lead the first rising edge, the bench would have to predict it from the falling edge before it, and the counter's rising and falling delays differ by 70 ps at tt.

## Results

Every figure is from `signoff sim signoff/mekringphase.toml loop --corner CORNER`. The figures before are from the whole CI run of commit ae3fae0, and at tt a run of the bench before this change on this machine gave every one of them again. Run T figures are from the schematic, run S figures from the model fitted to the schematic blocks with the detector, pump, filter and bias on transistors. A pair gives the figure before and now, and a single value is unchanged.

| figure | tt | slow | fast |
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
| fit_div_delay_ps | 664.1, 664.0 | 898.5, 898.4 | 484.2, 484.1 |
| preset_vctrl_v | 1.19202 | 1.25696 | 1.25172 |
| start_error_ps | 1276, 1275 | 1284 | 1268 |
| settle_error_ps | 43.42, 43.48 | 73.34, 72.87 | 11.85, 11.86 |
| settle_last_error_ps | 26.87, 27.07 | 33.76, 33.69 | 7.481, 7.027 |
| settle_vctrl_v | 1.1912 | 1.2572 | 1.2524 |
| lock_error_ps | 34.51, 34.55 | 22.8, 23 | 46.22, 46.19 |
| count_error | 0.003888 | 0.004346, 0.004348 | 0.0008506, 0.000853 |
| correction_ok | 1 | 1 | 1 |
| power_mw | 14.4 | 13.16 | 15.98 |
| ilfd_ring_mw | 0.772 | 0.7149 | 0.889 |
| ten_start_error_ps | 54.36 | 36.77 | 55.68 |
| ten_preset_offset_ps | 4.363 | -13.23 | 5.677 |
| ten_buffer_ps | 97.27 | 126 | 77.47 |
| ten_start_frequency_ppm | -74.43 | -220.2 | -170.1 |
| same_start_vctrl_v | 1.19083 | 1.25363 | 1.25027 |
| step_error_pct | 52.09, 51.97 | 67, 68.75 | 57.46, 57.41 |

The codes, the oscillator and ring fits, the load factor and the preset are unchanged. The divider delay is 0.1 ps lower at every corner (see above), and at slow the ring's lock range moves in its tenth digit (below). Together they move run S's first error by 0.1 ps at tt, printed as 1275 in place of 1276 since 1275.5 lies at the rounding boundary, settle_error_ps by -0.47 to +0.06 ps and settle_last_error_ps by -0.45 to +0.20 ps. Run S steps at up to 200 ps, so its edges can move by more than the change of delay.

In run T, the stop for the head wave makes ngspice restart its step control 2 ns after the first enabled edge. The start error and the rate before the detector is enabled are unchanged, and the errors at the later edges move by up to 0.04 ps at tt, 0.20 ps at slow and 0.10 ps at fast. That puts lock_error_ps at 23.0 in place of 22.8 ps at slow, and moves count_error in its fourth digit. These run T figures before were checked on this machine: at tt and slow by a run of the bench before this change, and at slow and fast by run T's present deck with the head stop taken out and the end at 10.25 cycles, run by hand with ngspice on the same corner files. Each gave the run T figures of the CI run again.

The fitted run moves by up to 0.6 ps at slow, so step_error_pct rises from 67.0 to 68.75 % there, and the run T errors make up only 0.06 of those 1.75 points. The rest is the fitted run's own sensitivity. At slow the low-level lock run, now a deck of its own, starts from an operating point that differs by about 1e-10 V from the one found after the direct run in the single deck, and this moves fit_ring_lock_rel in its tenth digit (at tt the waves are the same to the last digit). The fitted run at slow, run again by hand with the parameters of the bench's own deck, gave 68.64 % with the divider delay of the 20 ns run and 66.98 % with that delay and the earlier lock range as well, both against the run T errors of the run before. The agreement row misses at every corner either way.

## Times

Processor time is the bench's user and system time under `/usr/bin/time`, wall time that of `signoff sim`, on this machine with other jobs beside it. The first runs now were made at a load of 3 to 5 on 8 cores. The slow run before ran at a load near 1, so slow was run again now at a load of 1 to 2 (second value).

| figure | tt | slow | fast |
|---|---|---|---|
| wall, CI run of commit ae3fae0 | 15.0 min | 13.9 min | 18.5 min |
| wall before, this machine | 15.9 min | 10.0 min | not run |
| wall now | 11.1 min | 9.6, 8.2 min | 12.0 min |
| fits_min, CI run before and now | 5.0, 3.0 | 4.2, 2.0 | 6.9, 3.1 |
| processor time before, this machine | 1123 s | 733 s | not run |
| processor time now | 1050 s | 899, 791 s | 1176 s |
| run T time points, before and now | 23390, 23061 | 23655, 23326 | 24328, 23978 |

The bench now reaches run T 2 to 4 minutes sooner, and that is most of the wall time saved. The direct run is 4.5 ns shorter and run T has 1.4 % fewer time points, but processor time did not fall with them. In the two slow runs at a low load it rose from 733 to 791 s. Run T took 384 s against 342 s with fewer time points, and the chain's three decks 139 s against 134 s for the single deck, because up to three ngspice processes now share the machine's memory bandwidth where there were two. The parts take the bias nodesets with their request, so no part runs the bias operating points again.
