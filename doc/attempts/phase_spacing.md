# Phase spacing on the drawn ring

The row `phase_spacing` holds `spacing_error_deg`, the worst distance from 60 degrees over the six gaps between the rising mid-supply crossings of ph0 to ph5, to at most 12 degrees in each of ten fixed-seed mismatch samples at the typical corner. The phases bench locks the ring to 1.2 GHz from the vco cell at the trim code that pll_ctrl's search picks on the sample. The phase correction after the ring core (duty correction per node, then three-tap equal-weight interpolation per phase) brings the schematic to 1.5 to 4.8 degrees, but the drawn ring spaces its phases worse, because its wiring couples full-swing nets onto the slicers' inputs (slicer bias loop note). The row is unmet on the extracted netlist, so it stays pending.

| attempt | what was tried | spacing_error_deg, extracted | run |
|---|---|---|---|
| 1 | the correction as designed on the schematic, slicers 3 / 2 um at 0.26 um, 20 kOhm duty ramp, 60 kOhm interpolator resistors (schematic 2.2 degrees at tt, ten seeds 2.1 to 4.8) | no cycle with all six phases in order at tt: the square slicers' bias loops limit-cycle with a period of 4 to 5 ring cycles and miss edges, so ph0 runs at a fifth of the rate | phases bench, `signoff sim signoff/mekringphase.toml phases --corner tt --samples 0`, schematic commit ace26aa, layout commit 7ba84f3 |
| 2 | short slicers (0.13 um), 10 kOhm duty ramp, 43 kOhm interpolator resistors with a 3 um sum capacitor, so the bias loops settle | 10.84 at tt without mismatch; slow fails as in attempt 1 | same bench, commit 018951b |
| 3 | 5 kOhm duty ramp, 32 kOhm interpolator resistors and a 4 um slicer footer, for more ramp at slow | 6.33 at tt, 10.62 at slow, 3.30 at fast without mismatch; ten samples at tt: 7.00, 11.00, 4.91, 11.52, 10.64, 11.58, 7.53, 10.55, 12.81 and 6.86 | same bench at each corner and with `--samples 10` at tt, commit 21ef50a |

The best figure is attempt 3, whose worst sample misses by 0.81 degrees.

## Not tried yet

- Routing each interpolator slicer's input away from the node output that drives its own tap and from the tap itself. In the extracted netlist of attempt 3 these couplings are about 2.5 fF and 1.4 fF. With both removed from that netlist by hand, tt went from 10.8 to 6.2 degrees.
- A larger slicer coupling capacitor (11 um), which made slow clean in edited-netlist runs but cannot be drawn with the present risers.
