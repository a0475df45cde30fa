# ilfd: slicer bias loops on the drawn ring

## Symptom

On the extracted ring of the layout of commit 7ba84f3 (ip/ilfd.spice of commit ace26aa), locked to 1.2 GHz from the vco cell at trim code 7, typical, the ring core and the node slicers ran at 600 MHz while ph0 to ph5 ran at about a fifth of it, and the phases bench found no cycle with all six phases in order. The square slicer of each node chain skipped cycles, and so did the interpolator slicers after it.

| net, node 1 chain | min | max | periods over 25 to 43 ns |
|---|---|---|---|
| n1 | 0.021 V | 1.030 V | 1666 to 1668 ps |
| xnode1_sliced | 0.054 V | 0.939 V | 1663 to 1670 ps |
| xnode1_ramp | 0.470 V | 0.642 V | 1537 to 1788 ps |
| xnode1_xsquare_gate | 0.458 V | 0.629 V | 1395 to 2048 ps |
| xnode1_square | 0.039 V | 1.104 V | 1262 to 5179 ps |
| ph0 | -0.015 V | 1.218 V | 8334 ps |

The schematic in the same testbench ran every one of these nets at 1665 ps with a square slicer gate swing of 0.12 V, smaller than the 0.17 V on the extracted ring, so a small ramp alone does not explain the failure.

## Cause

Each slicer holds its gate at the mean of a full-swing node through the split rppd feedback, and the gain of that loop is about vdd over the peak-to-peak gate swing, roughly 10 here. The loop has two poles of similar size, the feedback resistor into the filter capacitor (about 3 ns) and the gate-side resistor into the gate node (3 to 8 ns), plus the delay of the slicer, so its phase margin is small. On the extracted ring the gate DC of the square slicer moved by about 60 mV peak to peak with a period of four to five ring cycles (about 8 ns), the ramp followed through the coupling capacitor, and the slicer output missed the threshold of the next inverter on one or two cycles out of five. The slow slicers of commit ace26aa (0.26 um long) added delay to the loop, and the drawn wiring added about 5 fF to ground and 2 to 3 fF to full-swing neighbours on each gate, which lowered the gate swing and raised the loop gain. The interpolator slicers have the same loop and showed the same limit cycle once their taps were regular.

## Fix

Slicer length went back to 0.13 um at 3 / 2 um, which leaves twice the area of the minimum-size slicers of commit 5097e60. The duty ramp resistor went from 20 kOhm to 5 kOhm (rppd 0.5 x 9 um) and the interpolator resistors from 60 kOhm to 32 kOhm (0.5 x 15 um with 3 bends) on a 3 um summing cap, which raises the swing on both slicer gates and lowers the loop gain. The slicer footer went from 2 um to 4 um, which strengthens the stacked pull-down. Commit 018951b held every cycle at typical but not at slow, where the square slicers and the interpolator slicers still missed cycles, and commits e90dfab (7 kOhm ramp, 32 kOhm interpolator, 4 um footer) and 21ef50a (5 kOhm ramp) followed. The interpolator resistors cannot go much below 15 um a segment, because LVS compares the drawn length with the schematic length plus the bends and at 11 um the difference exceeds its tolerance.

| change, node 1 chain and xcorr0 on the extracted ring | xnode1_square periods | ph0 periods |
|---|---|---|
| none | 1262 to 5179 ps | 8334 ps |
| ramp cap 6 um to 4.5 um | 1409 to 1988 ps | 6613 ps |
| node slicer coupling 3 um to 5 um | 1371 to 3692 ps | 8219 ps |
| ramp resistor 20 kOhm to 10 kOhm | 1640 to 1722 ps | 6961 to 7854 ps |
| slicers at 0.13 um and a 10 kOhm ramp | 1667 ps | 1601 to 1690 ps |
| and 43 kOhm interpolator resistors on a 3 um summing cap (commit 018951b) | 1667 ps | 1667 to 1671 ps |

Typical, trim code 7, 1.2 GHz from the vco cell, `dbg` deck of the phases testbench with the extracted ring of the layout of commit 7ba84f3 and the device sizes edited in the extracted netlist, run outside CI.

## Results

Worst gap error of the phases bench, 1.2 GHz from the vco cell, no mismatch.

| commit | netlist | tt | slow | fast |
|---|---|---|---|---|
| ace26aa | schematic, code 7 | 2.18 degrees | | |
| ace26aa | extracted, layout 7ba84f3 | no six phases in order | | |
| 018951b | schematic, code 7 | 3.90 degrees | | |
| 018951b | extracted | 10.84 degrees (code 7) | no six phases in order (code 2) | not run |
| e90dfab | schematic, code 7 | 4.68 degrees | | |
| e90dfab | extracted | 7.36 degrees (code 7) | no six phases in order (code 2) | 3.37 degrees (code 13) |
| 21ef50a | schematic, code 7 | 4.64 degrees | | |
| 21ef50a | extracted | 6.33 degrees (code 6) | 10.62 degrees (code 1) | 3.30 degrees (code 13) |

Extracted figures come from `signoff sim signoff/mekringphase.toml phases --corner CORNER --samples 0` in a clone whose configuration takes the ilfd layout. Schematic figures come from the lock deck of the same bench at typical with ip/ilfd.spice in place of the extracted ring, run outside CI. `signoff extract signoff/ilfd.toml` matched the layout uniquely and `signoff run signoff/ilfd.toml --only drc` gave no errors on each of the three layouts.

The shorter node slicer takes load off the ring nodes. With commit 21ef50a the ring bench (`signoff sim signoff/ilfd.toml ring --corner CORNER`, with `--schematic` for the schematic) gave the following. The cover margin is the smaller of code 0 above 600 MHz and code 31 below 450 MHz.

| corner | netlist | code 0 | code 31 | cover margin |
|---|---|---|---|---|
| slow | schematic | 683.4 MHz | 255.1 MHz | 13.91 % |
| fast | schematic | 1030.6 MHz | 402.7 MHz | 10.51 % |
| slow | extracted | 641.2 MHz | 255.5 MHz | 6.87 % |
| tt | extracted | 781.9 MHz | 317.4 MHz | 29.48 % |
| fast | extracted | 964.7 MHz | 403.9 MHz | 10.24 % |

The feedback tap dropped no ring periods in any of these runs.

The extracted ring stays well above the schematic because the interpolator slicer gates pick up about 2.5 fF from the node output that drives their tap and about 1.4 fF from the tap, while the node outputs are up to 19 degrees off their ideal spacing before interpolation. Setting those couplings to zero in the extracted netlist of commit 018951b took the typical figure from 10.8 to 6.2 degrees. A larger coupling capacitor on the interpolator slicers (11 um) gave 9.9 degrees at typical, and with 11 um on the square slicers as well the node chains held every cycle at slow in the edited netlist, but the layout script does not route square slicer coupling capacitors larger than 8.2 um (risers overlap up to 11 um and the gate nets open at 12 um).

With the kit's mismatch, `signoff sim signoff/mekringphase.toml phases --corner tt --samples 10` on the extracted ring of commit 21ef50a gave:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst gap error, degrees | 7.00 | 11.00 | 4.91 | 11.52 | 10.64 | 11.58 | 7.53 | 10.55 | 12.81 | 6.86 |

Sample 9 misses the 12 degree limit, and the slow corner keeps little margin against it. Both come mostly from the coupling onto the interpolator slicer gates described above, which needs a layout change rather than a size change. The faster ramps weaken the duty correction, which shows in the schematic figures. The locking range, the schematic mismatch seeds and the power were not rerun with these sizes.
