# ilfd: self-biased slicers on small ramps

## Symptom

The first committed phase correction (commit 9c84b35) met the spacing at typical and fast but missed at slow, and three of ten fixed-seed mismatch samples at typical exceeded 12 degrees.

| run | worst gap error |
|---|---|
| typical, code 8, 1.2 GHz | 3.8 degrees |
| slow, code 2, 1.2 GHz | 7.5 degrees |
| fast, code 15, 1.2 GHz | 3.2 degrees |
| typical, mismatch seeds 1 to 10 | 6.4, 5.8, 16.1, 5.1, 5.6, 10.5, 5.1, 5.6, 14.4, 7.5 degrees |

Schematic, 0.4 V injected swing, rising mid-supply crossings after 140 ns (plain decks of the form of `benches/ilfd_phase_spacing.sp` with the corner and mismatch libraries, run outside CI). At slow the taps alternated between 44 % and 55 % duty. In seed 3 the six summing nodes crossed their means within 2.1 degrees of 60, while the delays from summing node to phase output spread over 16 degrees.

## Cause

The duty-correcting slicer and the interpolator's slicer work on ramps of 0.1 to 0.2 V, so they run as linear amplifiers and their outputs swing only partly. A feedback resistor from such an output holds the input at the output's mean, which is not the level of 50 % duty once the output clips unevenly, and at a slope of about 0.2 V/ns each millivolt of that error is 5 ps. The 125 kOhm feedback resistor also coupled about 70 mV of the output square wave back onto the 0.15 V input ramp, which acts as hysteresis and adds to the delay.

## Fix

Each slicer now takes its bias from a full-swing node of the right sign: the first inverter of the true path in the node chain, and a pair of restoring inverters ahead of the phase driver in the interpolator. The feedback resistor is split in two with a 50 fF cap_cmim to ground between the halves, which cuts the coupled square wave to about a sixth. The interpolator's summing cap went from 6 um to 4 um square for a steeper ramp.

| run | before | bias from full swing | and split feedback, 4 um summing cap |
|---|---|---|---|
| typical, seed 3 | 16.1 degrees | 9.0 degrees | 1.6 degrees |
| slow, code 2 | 7.5 degrees | 4.1 degrees | 2.7 degrees |

Same decks as above, on the changed netlist.
