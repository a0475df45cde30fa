# ilfd: slicer mismatch at the slow corner

## Symptom

With commit 5097e60 the ten mismatch seeds at typical stayed within 6.2 degrees, but seed 9 with the slow corner's mismatch libraries reached 12.4 degrees at 600 MHz. Its six summing nodes crossed their means within 3.1 degrees of 60, while the delays from summing node to phase output spread over 12.4 degrees (109 to 121 degrees of a 600 MHz period).

| run | minimum-size slicers (1.5 / 1 um, 0.13 um) | slicers of four times the area (3 / 2 um, 0.26 um) |
|---|---|---|
| typical, no mismatch | 2.64 degrees | 2.44 degrees |
| typical, seed 9 | 6.13 degrees | 4.03 degrees |
| slow, seed 9 | 12.37 degrees | 6.76 degrees |

Schematic, code 8 at typical and code 2 at slow, injection at 1.2 GHz with 0.4 V swing (plain decks of the form of `benches/ilfd_phase_spacing.sp` with the corner and mismatch libraries, run outside CI).

## Cause

Each slicer's bias loop holds its output duty at its own trip point over vdd, so a trip-point offset of a few millivolts moves both edges of that phase by about a degree in opposite directions. The interpolator's slicer comes after the averaging, so its offset reaches the phase unreduced, and at slow the slicer is slower and its share of the edge larger.

## Fix

Every slicer is now 3 / 2 um at 0.26 um, four times the area, which halves the trip-point mismatch. The block draws about 0.2 mA more from vdd, and the node slicer's larger gate slows the ring by about 1.6 %, which leaves 10.8 % of room at 600 MHz at slow.
