# model: block fits and the open loop

The model bench (`benches/model.tcl`, sign-off bench `model`) measures every block as transistors at the corner of its run, fits the loop model's parameters from those measurements, and computes the open loop at each ratio. It then runs the loop model's cold starts with the same parameters. Nothing is carried over from another corner or another bench.

## Block decks

Every deck includes the corner header and the schematic netlist that sign-off hands over, places the cells by name with the ports their `.subckt` lines declare, and drives logic inputs through sg13g2_buf_1 cells. The bias cell supplies every block that takes a bias, and its operating point is computed first and given to the other decks as a nodeset.

| deck | blocks | stimulus | parameters |
|---|---|---|---|
| bias_op | bias | operating point | vpre |
| vco_coarse, vco_picked1 | vco, bias | bands 0 and 31, then the band each ratio picks, at vctrl 0.6, 1.2 and 1.8 V through 1 kOhm | vco_f06, vco_f12, vco_f18 |
| ring_free | ilfd, bias, cml_div2 | trim codes 0, 6, 12, 18, 24 and 31, one run each, injection at its dc bias, lane loads on the phases | ring_f |
| chain | vco, bias, ilfd, cml_div2, tspc_div, pfd | ratio 2 at its band and trim: sel high for 15.5 ns for the delays, then sel low for 17 ns with vctrl 0.15 V either side of the lock point | div_delay_s, ring_lock_rel, the oscillator's load factor |
| walk | pfd, charge_pump, loop_filter, bias | ref and fb through sg13g2_buf_2 with 200 Ohm, fb offset by 0, -0.05, +0.05, -0.1, +0.1, -0.3, +0.3, -0.4, +0.4, -0.5, +0.5, -0.6, +0.6, -0.9 and +0.9 ns in successive cycles | pump_unit_a, the small-signal gain, pump_offset_s, pfd_reset_s, pfd_wide_s |
| ac | loop_filter, charge_pump, vco, bias | ac at 10 kHz to 100 MHz on each vctrl input, the pump idle and then in preset | filter_r1, filter_c1, filter_c2, pre_r |
| ramp | charge_pump, bias | vctrl ramped from 0.2 to 2.3 V in 400 ns, once with up held and once with dn held | pump_curve_up, pump_curve_dn, pump_vlow, pump_vhigh |
| bias_ok | bias | en raised with the supplies up | ok_s |

Each trim code of the ring gets its own run from its own operating point. With the codes stepped inside one run, the time step stalled at a code change at the slow corner (in the bias cell's or cml_div2's HBTs, whichever was present), with every solver set and without KLU. The ring can take 10 ns to start at the slow corner, so every code runs 11 ns before its frequency is taken. Every deck holds one bias cell, and every stop time is a whole number of steps. A deck that stalls is run again with the loop bench's solver sets and then at its 10 ps fallback step (the note on the model bench's convergence has the causes).

Band 0 runs for 10.5 ns, band 31 for 6 ns, and each picked band for 1.5 ns plus four and a half periods of its interpolated rate at 0.6 V, so that three whole periods follow the 1.5 ns start at every corner. Against 8 ns runs this moved no band's frequency by more than 0.05% at tt or slow.

The oscillator decks run at 12 ps, which keeps 50 steps a cycle up to 1.39 GHz. The ring and the chain stay at 10 ps. At 16 ps the ring ran at slow and fast, within 0.07% of its frequencies at 10 ps, but at tt the bias cell's HBTs stalled its time step with every solver set. The walk keeps its 50 ps limit, because at 100 ps the pump gain moved by 0.4% up and 1.1% down at tt.

The oscillator decks load each output with 75 fF in place of the ring's injection input and cml_div2's follower, because the real stages double the time of each transient. The chain deck runs the picked band of ratio 2 into the real stages, and the ratio of the two frequencies at the same vctrl scales every band (`fit_vco_load_factor`). One more oscillator deck at that band steps vctrl by 60 mV and gives the oscillator's first-order lag behind vctrl (`fit_vco_lag_ns`), which L(s) and the model's oscillator take (the note on the model oscillator's lag).

## Fits

Bands that were not measured are filled between measured ones at each vctrl, and so are trim codes. The period is interpolated linearly in code, because each bank adds capacitance, and so delay, in proportion to its code. At tt, bands 0 and 31 alone place every band's frequency within 0.6% (a quarter of a band step), so the bands each ratio picks from them are measured next, and the picks are made again. A band picked only then is measured as well. Between 0.6 and 1.8 V the oscillator follows the quadratic through the three points of its band. The band search is taken as the band whose frequency at vpre lies nearest N times 37.5 MHz, and the trim search as the code whose free-running frequency lies nearest half of that, with a zero trim offset. The lock point is where the band's quadratic reaches the target, and Kvco is its slope there.

The pump's charge in each reference cycle is the integral of the current into the filter cell over one period around the reference edge. The static offset is where that charge changes sign between the offsets nearest zero (fb after ref counts positive). On each side, a straight line through the charges at 0.1 to 1.05 ns from the static offset gives the delivered current (the walk ends at 0.9 ns, since larger offsets fall outside the line), and the pump gain is that current over the programmed (code + 1) x 12.5 uA. The row `pump_gain` takes the side further from unity, and `pump_unit_a`, the large-signal unit current of the behavioural pump, is 12.5 uA times the mean of both sides (fit_pump_gain_large). The small-signal gain (fit_pump_gain_small), which L(s) uses, is the slope of one straight line through every charge whose offset lies within 0.1 ns of the static offset, over the programmed current. It needs three such offsets with at least one on each side, which the offsets of 50 and 100 ps give at every corner. The detector's reset delay is the mean width of up and dn at zero offset. The wide threshold on each side lies midway between the largest offset that left wide low in the next reference period and the smallest that set it.

R1, C1 and C2 come from the filter cell's admittance at 10 kHz, 1 MHz and 100 MHz. The three frequencies are solved together, since each part shows at every frequency. The loop's shunt capacitance adds the pump's and the oscillator's input capacitance at vctrl (1 MHz) and the top level's 20 fF wire estimate. Compliance is the vctrl at which the up or dn current first falls to 90% of its value at 1.2 V. The large-signal curve is each current's share of its value at 1.2 V, read from the same ramps every 0.1 V from 0.3 to 2.2 V, so that it spans the 0.4 to 2.0 V that the closing reaches at slow (fit_pump_up_v04 to fit_pump_dn_v22). The behavioural pump multiplies its unit current by that share, interpolated in vctrl. pre_r is the preset buffer's output resistance at 10 kHz.

The ring's phase in lock is measured as the delay from the oscillator's rising edge to the next rising edge of ph0, taken as a phase at half the injected rate. Its slope against the detuning from the free-running frequency is the pole of the ring's phase tracking, and Adler's half-range follows as the root sum of squares of the pole and the mean detuning. The whole delay, buffers included, is counted as phase, which gives the lower of the possible poles and so the larger lag. The large-signal locking range is the ilfd bench's figure and is not measured here.

## Results

All figures come from the model, fitted from the schematic blocks at each corner, with the bench at commit 7c0f19c. The tt and slow runs are `signoff sim` of bench model. The fast run ran outside sign-off with the same bench and the fast corner header, beside the slow run on a loaded machine.

| parameter | tt | slow | fast |
|---|---|---|---|
| fit_pump_gain_up | 0.8223 | 0.7682 | 0.8637 |
| fit_pump_gain_dn | 0.8426 | 0.7440 | 0.8881 |
| fit_pump_unit_a | 10.41 uA | 9.451 uA | 10.95 uA |
| fit_pump_offset_s | -22.4 ps | -38.5 ps | -2.3 ps |
| fit_pump_vlow, fit_pump_vhigh | 0.267 V, 2.095 V | 0.318 V, 1.859 V | 0.245 V, 2.278 V |
| fit_vpre | 1.199 V | 1.139 V | 1.259 V |
| fit_pre_r | 556 Ohm | 1192 Ohm | 303 Ohm |
| fit_pfd_reset_s | 467 ps | 654 ps | 355 ps |
| fit_pfd_wide_s | 0.842 ns | 1.179 ns | 0.730 ns |
| fit_filter_r1 | 19.94 kOhm | 22.37 kOhm | 17.78 kOhm |
| fit_filter_c1 | 24.03 pF | 26.44 pF | 21.63 pF |
| fit_filter_c2 (cell, pump, oscillator, wire) | 532.1 fF | 566.5 fF | 501.5 fF |
| fit_div_delay_s (cml_div2, tspc_div) | 665 ps (314, 350) | 899 ps (410, 489) | 485 ps (232, 253) |
| fit_ring_pole_hz | 209.1 MHz | 199.2 MHz | 181.8 MHz |
| fit_ring_lock_rel | 0.3543 | 0.3270 | 0.3063 |
| fit_vco_load_factor | 0.9995 | 0.9995 | 0.9996 |
| fit_ok_s | 598 ns | 809 ns | 468 ns |

| row figure | ratio | tt | slow | fast |
|---|---|---|---|---|
| band, trim, pump code | 24 | 12, 17, 10 | 20, 11, 13 | 1, 27, 8 |
| | 28 | 18, 11, 10 | 25, 6, 13 | 9, 20, 8 |
| | 32 | 23, 7, 10 | 29, 1, 13 | 15, 15, 8 |
| Kvco / (N x 37.5 MHz) per volt | 24, 28, 32 | 0.1139, 0.1160, 0.1144 | 0.0904, 0.0916, 0.0908 | 0.1417, 0.1416, 0.1416 |
| bandwidth_mhz | 24, 28, 32 | 1.5448, 1.5713, 1.5512 | 1.5737, 1.5944, 1.5802 | 1.4978, 1.4964, 1.4970 |
| phase_margin_deg | 24, 28, 32 | 64.14, 64.19, 64.27 | 65.13, 65.15, 65.27 | 62.05, 62.14, 62.21 |
| pump_gain | | 0.8223 | 0.7440 | 0.8637 |
| cold_lock_us: cold starts at ratio 24, 28, 32; closing early, late | | 33.507, 30.094, 30.094; 33.507, 33.507 | 30.307 at every start | 29.961 at every start |
| block part, whole bench (minutes) | | 7.29, 8.67 | 8.33, 10.36 | 9.77, 11.97 |

Against the bench before these changes (13.5 minutes at tt), the tt figures moved by less than 0.1%, except the ring pole (209.1 MHz for 216.3 MHz) and the trim of ratio 32 (7 for 6), whose free-running frequency lies near the middle of two codes. The pole comes from a phase difference of about 0.1 rad between the two lock points, so a picosecond in the ring's delay moves it by some 4%, and the oscillator's shorter runs moved the lock points slightly. At 200 MHz against a 1.5 MHz crossover it has no visible effect on the phase margin.

With the filter's R1 drawn at half length (the planted fault of that name, applied to a copy of the tree and run outside sign-off at tt), the fit gives R1 = 10.0 kOhm, the bandwidth falls to 0.98 to 0.99 MHz and the phase margin to 49.0 to 49.4 degrees, so both rows fail. That run ended without an error, and its cold starts did not run, because the copy held no compiled loop model. Its pump gain reads 0.877 against 0.822, so the walk's charge per cycle depends on the filter it drives, and that measurement should be checked against a pump driving a fixed vctrl.

## Open

The pump gain misses its row (0.85 to 1.15) at tt and further at slow, where the down side gives 0.744 at code 13. At fast the bandwidth lies 0.2% below its 1.5 MHz minimum at every ratio, with the pump at code 8 and an oscillator gain a quarter above typical. Both are properties of the blocks and the pump table, not of the bench.

At slow and fast every cold start and both closing errors give the same lock time (30.307 and 29.961 us), and at tt two values occur (30.094 and 33.507 us). This suggests that the loop model's own sequence, rather than the loop's settling, sets that figure.

The block part still takes 7.3 to 9.8 minutes a corner on a loaded machine, against the aim of 5 and 11.4 minutes before. The chain deck (2.6 to 3 minutes) and the ring deck (1.8 to 2.1 minutes) take most of it: the ring needs 11 ns to start at slow for each of its six codes, and the chain's lock needs 11 ns to settle before its 6 ns window.
