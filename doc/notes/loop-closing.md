# loop: closing at ratio 0 on transistors

The calibration closes the loop with tspc_div held in rst, releases rst on a reference edge and enables the detector half a reference period later. It closes at pump code 1 and takes the table's code once wide has been low for 8 cycles (the architecture, Calibration and control, step 6). The closing bench (`make closing`, `benches/closing.tcl`) runs this sequence once on the whole transistor deck, every block through `ip/pll_top.spice`, at the typical corner and ratio 0 (m1 m0 = 00, N = 24, 0.9 GHz). It starts from the widest first phase error that closing can leave. It is not a sign-off bench and does not run in CI.

## Procedure

The band and trim codes come from the loop bench's block decks, searched for 0.9 GHz and 450 MHz, and the pump code from the generated pump table for ratio 0 and that band.

| code | value | from |
|---|---|---|
| band | 12 | 0.9034 GHz at vpre, 0.38% above 0.9 GHz |
| trim | 19 | 444.9 MHz free-running |
| pump, soft close | 1 (c3..c0 = 0001) | the sequence |
| pump, after the switch | 10 (c3..c0 = 1010) | pump table, ratio 0, band 12 |

Every control input is a source behind an sg13g2_buf_1, with 100 ps edges, 200 ps after its reference edge as the model's logic outputs. The reference comes through 200 Ohm and an sg13g2_buf_2, and every phase carries a lane load. R is the reference edge that releases rst and T the reference period.

| event | time |
|---|---|
| pre high, rst high, pfd_en low, pump code 1, vctrl at vpre | from the start |
| pre falls | R - 2T |
| rst falls | R |
| pfd_en rises | R + T/2 |
| first detector edge (cycle 1) | R + T |
| pump code 1 to 10 | R + 16T (first run), R + 24T (second run) |

tspc_div's reset stage samples rst on the counter's own clock, so the first cml_div2 edge after the release is not counted and fb rises exactly six cml_div2 periods after that edge, plus the divider's clock-to-output delay (tspc_div reset note). Six periods are one reference period less the band residual, so fb always trails the first detector edge, by between the divider delay and one cml_div2 period more. The widest first error is an up pulse, and it comes when rst falls just after a cml_div2 edge that then misses it. A slice of the same deck with the detector off gives cml_div2's edges, and the whole run moves the reference so that rst falls 100 ps after one of them. The bench checks from the run that fb came seven cml_div2 periods after rst's fall (side_reached).

The logic samples wide on each reference edge through two flip-flops and counts low samples while the detector is enabled, so on edge n its count covers the samples up to edge n - 3. The bench samples wide in the run at every reference edge, prints the count on the switch edge (wide_low_count_at_switch) and the first edge on which the logic would have taken the table's code (logic_switch_cycle).

The whole deck runs at 10 ps, since the start-up of the bias core and of the oscillator stalls at 22 ps and at 20 ps with this corner and codes. The run writes its waveforms every eight reference cycles, so a long run can be read before it ends (`figures closed_part`).

## Results

Both runs are from the closing bench on the schematic (`tclsh benches/closing.tcl side late switch 16` and `switch 24`, codes found as above) at the typical corner, band 12, trim 19, with the release 100 ps after a cml_div2 edge. They are the same deck up to the first switch, and differ only in the reference edge on which the pump code steps from 1 to 10. Each ran 61 detector reference cycles after closing, at 10 ps, beside the other run on a shared machine.

| figure | switch at cycle 16 | switch at cycle 24 |
|---|---|---|
| fb after rst's fall | 7.056 cml_div2 periods (4.420 ns) | same |
| first phase error after closing | +4.723 ns | +4.723 ns |
| highest vctrl from the release | 1.365 V | 1.365 V |
| lowest vctrl from the release | 1.048 V | 0.890 V |
| wide low for 8 cycles before the switch | no (count 0) | no (count 0) |
| worst phase error, last ten cycles | 93.4 ps | 74.1 ps |
| oscillator cycles, last ten reference cycles | 239.95 against 240 | 239.96 against 240 |
| time after closing until the error stays inside 100 ps | 1.373 us | 1.293 us |
| ngspice time of the closed run | 5875 s | 5902 s |

The time after closing is counted from pfd_en's rise, as in the model. The slice with the detector off took 433 s for 125 ns at 10 ps. The closed runs cost about 2.5 to 4 s per nanosecond, depending on the load.

The first pulse lifts vctrl by 0.17 V, and the pulses of the next cycles shrink as the error falls, so vctrl stays between 1.16 and 1.37 V while the pump runs at code 1, well inside the 0.6 to 1.8 V window and so inside the pump's compliance. The later switch meets an error of -1.43 ns at the table's pump current, so vctrl dips to 0.89 V for a few cycles. No cycle was slipped in either run: the error falls from +4.72 ns through zero at cycle 16, and the count over the last ten cycles is within 0.1 of 240.

The wide check fails in both runs, and a later switch would not have helped within this run. At code 1 the error crosses zero at cycle 16 and keeps falling, past -1.4 ns by cycle 24. wide was sampled low on edges 16 to 19 only, four samples, because the detector's wide threshold at tt is 0.45 ns of phase offset (phase detector wide output note). The logic therefore takes the table's code only after the ringing at code 1 has decayed inside 0.45 ns. A linear model of the loop at code 1 (the filter's R1, C1 and C2, 25 uA, Kvco / f of 0.117 to 0.129 per volt), which follows the second run within 0.13 ns over its first 24 cycles, puts that at cycle 78 to 81, about 2.1 us after closing. That is the whole soft close allowance of the cold start budget (2 us), before the 2 us of settling. A run that switches there needs about 130 reference cycles (3.5 us), about 3.5 hours here, and was not made. Either fewer low cycles before the switch (4 would take the code at cycle 22 in the first swing here) or a soft close code with more damping would shorten it. Code 3 would lift vctrl by at most about 0.45 V with a first pulse of this size.

After the switch the error decays with about the filter zero's time constant (R1 C1, 0.48 us), by 7 to 9% a cycle, so both runs settle 1.29 to 1.37 us after closing and stay inside 100 ps for the last ten cycles.

## Comparison with the model

The model's closing figures (loop model note, development parameters, logic in the loop) and these runs differ in where the first error falls.

| | model, early | model, late | transistors, release after an edge |
|---|---|---|---|
| first phase error | -3.972 ns | +0.247 ns | +4.723 ns |
| vctrl after closing | 1.040 to 1.200 V | 1.017 to 1.205 V | 1.048 to 1.365 V and 0.890 to 1.365 V |
| settled after closing | 1.35 us | 0.79 us | 1.37 us and 1.29 us |

The model's tspc_div gives its first rising output on the M-th cml_div2 edge after the release, so its first error runs from -3.97 to +0.25 ns. The transistor counter does not count the first edge after the release, so its first error runs one cml_div2 period later, from about +0.5 ns to +4.72 ns. The widest first error is therefore an up pulse that lifts vctrl, not a dn pulse that lowers it, and it is 0.75 ns wider than the model's. The model's divider reset should follow the cell. The model's wide threshold is also about 0.8 ns (pfd_wide_s of 1 ns less pfd_reset_s of 0.2 ns), against 0.45 ns on the schematic, so the model's logic leaves the soft close sooner than the transistor detector would allow.

The settling after the switch agrees with the model's 1.35 us from its worst closing error, although the switch here is not where the logic would have made it.

## Open

The side with the smallest first error (rst falling just before a cml_div2 edge, about +0.5 ns) was not run, and neither was a run that holds code 1 until the logic's own switch point. The slow and fast corners were not run.
