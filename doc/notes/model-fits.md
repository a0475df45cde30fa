# model: block fits and the open loop

The model bench (`benches/model.tcl`, sign-off bench `model`) measures every block as transistors at the corner of its run, fits the loop model's parameters from those measurements, and computes the open loop at each ratio. It then runs the loop model's cold starts with the same parameters. Nothing is carried over from another corner or another bench.

## Block decks

Every deck includes the corner header and the schematic netlist that sign-off hands over, places the cells by name with the ports their `.subckt` lines declare, and drives logic inputs through sg13g2_buf_1 cells. The bias cell supplies every block that takes a bias, and its operating point is computed first and given to the other decks as a nodeset.

| deck | blocks | stimulus | parameters |
|---|---|---|---|
| bias_op | bias | operating point | vpre |
| vco_coarse, vco_picked | vco, bias | bands 0, 8, 16, 24 and 31, then the band each ratio picks, at vctrl 0.6, 1.2 and 1.8 V through 1 kOhm, 8 ns each (10.5 ns below band 12) | vco_f06, vco_f12, vco_f18 |
| ring_free | ilfd, bias, cml_div2 | trim codes 0, 6, 12, 18, 24 and 31, one run each, injection at its dc bias, lane loads on the phases | ring_f |
| chain | vco, bias, ilfd, cml_div2, tspc_div, pfd | ratio 2 at its band and trim: sel high for the delays, then sel low with vctrl 0.15 V either side of the lock point | div_delay_s, ring_lock_rel, the oscillator's load factor |
| walk | pfd, charge_pump, loop_filter, bias | ref and fb through sg13g2_buf_2 with 200 Ohm, fb offset by 0, -0.1, +0.1, -0.3, +0.3, -0.6, +0.6, -0.9, +0.9, -1.1, +1.1, -1.3 and +1.3 ns in successive cycles | pump_unit_a, pump_offset_s, pfd_reset_s, pfd_wide_s |
| dc_ac | charge_pump, bias, vco, loop_filter | ac at 10 kHz to 100 MHz, then vctrl ramped from 0.2 to 2.3 V in 400 ns | filter_r1, filter_c1, filter_c2, pump_vlow, pump_vhigh, pre_r |
| bias_ok | bias | en raised with the supplies up | ok_s |

Each trim code of the ring gets its own run from its own operating point. With the codes stepped inside one run, the time step stalled at a code change at the slow corner (in the bias cell's or cml_div2's HBTs, whichever was present), with every solver set and without KLU. The ring deck also needs 10 ps steps, because at 20 ps the bias cell's HBTs stalled the step at typical, and the ring can take 10 ns to start at the slow corner. A deck that stalls is run again with the next of four solver sets.

The oscillator decks load each output with 75 fF in place of the ring's injection input and cml_div2's follower, because the real stages double the time of each transient. The chain deck runs the picked band of ratio 2 into the real stages, and the ratio of the two frequencies at the same vctrl scales every band (`fit_vco_load_factor`).

## Fits

Bands that were not measured are filled between measured ones at each vctrl, and so are trim codes. The period is interpolated linearly in code, because each bank adds capacitance, and so delay, in proportion to its code (at tt the period of band 12 from bands 6 and 18 comes within 0.1% of its own measurement). Between 0.6 and 1.8 V the oscillator follows the quadratic through the three points of its band. The band search is taken as the band whose frequency at vpre lies nearest N times 37.5 MHz, and the trim search as the code whose free-running frequency lies nearest half of that, with a zero trim offset. The lock point is where the band's quadratic reaches the target, and Kvco is its slope there.

The pump's charge in each reference cycle is the integral of the current into the filter cell over one period around the reference edge. The static offset is where that charge changes sign between the offsets nearest zero (fb after ref counts positive). On each side, a straight line through the charges at 0.1 to 1.05 ns from the static offset gives the delivered current, and the pump gain is that current over the programmed (code + 1) x 12.5 uA. The row `pump_gain` takes the side further from unity, and `pump_unit_a` is 12.5 uA times the mean of both sides. The detector's reset delay is the mean width of up and dn at zero offset. The wide threshold on each side lies midway between the largest offset that left wide low in the next reference period and the smallest that set it.

R1, C1 and C2 come from the filter cell's admittance at 10 kHz, 1 MHz and 100 MHz. The three frequencies are solved together, since each part shows at every frequency. The loop's shunt capacitance adds the pump's and the oscillator's input capacitance at vctrl (1 MHz) and the top level's 20 fF wire estimate. Compliance is the vctrl at which the up or dn current first falls to 90% of its value at 1.2 V. pre_r is the preset buffer's output resistance at 10 kHz.

The ring's phase in lock is measured as the delay from the oscillator's rising edge to the next rising edge of ph0, taken as a phase at half the injected rate. Its slope against the detuning from the free-running frequency is the pole of the ring's phase tracking, and Adler's half-range follows as the root sum of squares of the pole and the mean detuning. The whole delay, buffers included, is counted as phase, which gives the lower of the possible poles and so the larger lag. The large-signal locking range is the ilfd bench's figure and is not measured here.

## Open

The slow and fast corners have no sign-off figures yet. At fast the bench ran past its 20 minutes (`signoff sim`, with about ten other simulations on the machine), because the ring deck stalled twice in the bias cell's HBTs before its third solver set ran. At slow, outside sign-off with the same bench and corner header, the oscillator, ring, chain and pump decks ran (the pump deck at its third solver set), but the transient operating point of the compliance ramp failed with every solver set, so the bench stopped before the filter fit and the open loop. These stalls must be removed, and the bench's time brought down, before the rows can be judged at slow and fast.

The pump deck of that slow run, read on its own, gives a pump gain of 0.769 up and 0.745 down at code 13, with a static offset of -40 ps, so the pump misses its row at slow by more than at tt.
