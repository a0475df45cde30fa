# loop: closing at ratio 0 on transistors

The calibration closes the loop with tspc_div held in rst, releases rst on a reference edge and enables the detector half a reference period later. It closes at pump code 4 and takes the table's code once wide has been low for 8 cycles (the architecture, Calibration and control, step 6). The closing bench (`make closing`, `benches/closing.tcl`) runs this sequence once on the whole transistor deck, every block through `ip/pll_top.spice`, at ratio 0 (m1 m0 = 00, N = 24, 0.9 GHz). It starts from the widest first phase error that closing can leave. It is not a sign-off bench and does not run in CI.

## Procedure

The band and trim codes come from the loop bench's block decks, searched for 0.9 GHz and 450 MHz, and the pump code from the generated pump table for ratio 0 and that band.

| code | tt | slow | fast | from |
|---|---|---|---|---|
| band | 12 | 20 | 1 | the band nearest 0.9 GHz at vpre |
| trim | 18 | 12 | 28 | the code nearest 450 MHz free-running |
| pump, soft close | 4 (c3..c0 = 0100) | 4 | 4 | the sequence |
| pump, after the switch | 13 (c3..c0 = 1101) | 15 (1111) | 10 (1010) | pump table in the tree (with the delivered-charge boost), ratio 0 and the band |

Every control input is a source behind an sg13g2_buf_1, with 100 ps edges, 200 ps after its reference edge as the model's logic outputs. The reference comes through 200 Ohm and an sg13g2_buf_2, and every phase carries a lane load. R is the reference edge that releases rst and T the reference period.

| event | time |
|---|---|
| pre high, rst high, pfd_en low, pump code 4, vctrl at vpre | from the start |
| pre falls | R - 2T |
| rst falls | R |
| pfd_en rises | R + T/2 |
| first detector edge (cycle 1) | R + T |
| pump code 4 to the table's | R + 56T at tt, R + 68T at slow, R + 54T at fast |

tspc_div's reset stage samples rst on the counter's own clock, so the first cml_div2 edge after the release is not counted and fb rises exactly six cml_div2 periods after that edge, plus the divider's clock-to-output delay (tspc_div reset note). Six periods are one reference period less the band residual, so fb always trails the first detector edge, by between the divider delay and one cml_div2 period more. The widest first error is an up pulse, and it comes when rst falls just after a cml_div2 edge that then misses it. A slice of the same deck with the detector off gives cml_div2's edges, and the whole run moves the reference so that rst falls 100 ps after one of them. The bench checks from the run that fb came seven cml_div2 periods after rst's fall (side_reached).

The logic samples wide on each reference edge through two flip-flops and counts low samples while the detector is enabled, so on edge n its count covers the samples up to edge n - 3. The bench has no logic in the loop and steps the pump code on a fixed edge. It samples wide in the run at every reference edge, prints the count on the switch edge (wide_low_count_at_switch) and the first edge on which the logic would have taken the table's code (logic_switch_cycle). The fixed edge is placed a few cycles after the logic's own, which a linear model of the loop at code 4 put near cycle 49 at tt, so that the run holds code 4 at least as long as the logic would.

The whole deck runs at 10 ps, since the start-up of the bias core and of the oscillator stalls at 22 ps and at 20 ps with this corner and codes. The run writes its waveforms every eight reference cycles, so a long run can be read before it ends (`figures closed_part`).

## Results

The runs at code 4 are from the closing bench on the schematic at commit d419d74 (`make closing` at tt, and `tclsh benches/closing.tcl side late switch 68 cycles 80` with build/dev/slow.header at slow, `switch 54 cycles 68` with build/dev/fast.header at fast), with the release 100 ps after a cml_div2 edge. The pump is the one in the tree at that commit. The runs went on a shared machine, at 10 ps. At fast the slice and the closed run stalled once with the first solver set and finished with the second.

| figure | tt, code 4 | slow, code 4 | fast, code 4 | tt, code 1, switch at 16 | tt, code 1, switch at 24 |
|---|---|---|---|---|---|
| fb after rst's fall | 7.056 cml_div2 periods | 7.088 | 7.034 | 7.056 | 7.056 |
| divider delay (tspc_div clock to fb) | 349.5 ps | 488.6 ps | 252.1 ps | | |
| first phase error after closing | +4.765 ns | +4.885 ns | +4.903 ns | +4.723 ns | +4.723 ns |
| vctrl from the release | 1.066 to 1.595 V | 0.985 to 1.521 V | 1.221 to 1.711 V | 1.048 to 1.365 V | 0.890 to 1.365 V |
| largest error after the first swing | -1.346 ns at cycle 22 | -1.588 ns at cycle 26 | -0.657 ns at cycle 23 | | -1.43 ns at cycle 24 |
| edge on which the logic takes the table's code | 53 | 63 | 44 | none by 16 | none by 24 |
| edge on which the run took it | 56 | 68 | 54 | 16 | 24 |
| time after closing until the error stays inside 100 ps | 1.667 us | 2.040 us | 1.613 us | 1.373 us | 1.293 us |
| worst phase error, last ten cycles | 75.4 ps | 133.6 ps | 105.6 ps | 93.4 ps | 74.1 ps |
| oscillator cycles, last ten reference cycles | 240.066 against 240 | 240.065 | 240.085 | 239.95 | 239.96 |
| cycles run after closing | 73 | 81 | 69 | 61 | 61 |
| ngspice time of the closed run | 3833 s | 3961 s | 4314 s | 5875 s | 5902 s |

The code 1 runs are those of commit 356a19e, with band 12 and trim 19. They stepped the code on a fixed edge long before the logic would have, since wide was sampled low on four edges only (16 to 19) and a linear model of that run put the logic's step at cycle 78 to 81.

At code 4 the first pulse lifts vctrl by 0.40 V at tt, 0.39 V at slow and 0.46 V at fast. The error falls through zero after cycle 10 at tt and cycle 11 at slow and overshoots to -1.35 ns at tt and -1.59 ns at slow, about 30% of the first error (-0.66 ns at fast, 13%), then decays with about the filter zero's time constant. wide stays low from the sample at edge 43 at tt and 53 at slow, and from edge 34 at fast, so the logic steps at edge 53, 63 and 44, inside the first 128-cycle lock window, and locked can be set at closing plus 256 cycles. No cycle was slipped. vctrl stays inside 0.6 to 1.8 V from the third cycle on.

After the step to the table's code the error rises to +114 ps at tt and +134 ps at slow within five cycles, because the static offset changes with the pump code, and then settles back. At fast the error already sat at +0.10 to +0.12 ns at code 4 before the step and reached +182 ps after it. At slow and fast the runs ended eight and thirteen cycles after that peak, so the last ten cycles still hold 134 and 106 ps, while the error at the last edge was 33 and 31 ps and falling. The settle figure counts from the detector's enable, as in the model, and includes the 3, 5 and 10 cycles by which the runs held code 4 beyond the logic's step at tt, slow and fast.


## Comparison with the model

The model's counter now misses the first cml_div2 edge after release, as the cell does, and takes the detector's wide threshold from the model bench's own fit (0.450 ns at tt and slow, 0.350 ns at fast). Its closing cases (`loopmodel::closing`, model bench at commit b788709 at tt and 94e9eb2 at slow, fitted to the schematic blocks at each corner, pump table as above) give:

| | model, late | model, early | transistors, late |
|---|---|---|---|
| first phase error, tt | +5.005 ns | +0.837 ns | +4.765 ns |
| first phase error, slow | +5.223 ns | +1.048 ns | +4.885 ns |
| vctrl after closing, tt | 1.084 to 1.538 V | 1.121 to 1.246 V | 1.066 to 1.595 V |
| vctrl after closing, slow | 1.000 to 1.470 V | 1.032 to 1.212 V | 0.985 to 1.521 V |
| time to lock from reset release | 30.094 us at tt, 30.307 us at slow | same | |

The model's late case is 0.24 to 0.34 ns wider than the cells'. The model places the release 100 ps after an edge of the oscillator's half phase, which carries no cml_div2 delay, and adds that delay (314 ps at tt) with tspc_div's in the counter, while the cells' release sits 100 ps after cml_div2's output edge. The model's worst case is therefore the wider one. Its vctrl extremes lie within 0.06 V of the cells' at both corners. The earlier rule (first output on the M-th edge) gave first errors of -3.97 to +0.25 ns.

## Open

The early side (rst falling just before a cml_div2 edge, about +0.5 ns) was not run on transistors, and the model's closing cases at fast are not in the table above. The runs step the code on a fixed edge 3 to 10 cycles after the logic's own, so their settle figures are a few cycles long, and the bump after the step keeps the last ten cycles at slow and fast above 100 ps. The pump table in the tree still carries the delivered-charge boost, so the table's codes here (13 and 15) are higher than a table that corrects the oscillator's gain alone would give.
