# ilfd: interpolation without duty correction

## Symptom

The first phase correction interpolated the six buffered phases directly, each phase's summing node taking equal rppd from its own and its two neighbours' square waves. The worst gap error fell from 22.1 to 8.8 degrees, not to the 1 to 3 degrees that equal weights should leave.

| correction | worst gap error |
|---|---|
| none | 22.1 degrees |
| three-tap interpolation alone | 8.8 degrees |
| with a duty-correcting ramp per node, 0.35 period | 4.7 degrees |
| with the ramp near one period and a 100 fF slicer coupling | 4.0 degrees |

Schematic, typical corner, trim code 8 injected at 1.2 GHz with 0.4 V swing (1.9 % detuned), rising 0.6 V crossings after 180 ns (plain decks of the form of `benches/ilfd_phase_spacing.sp`, run outside CI).

## Cause

The buffered square waves had duties of 44 to 55 % that differed from node to node. An RC summing node weighs each input by the slope of its own ramp, and that slope is proportional to the input's high or low fraction, so the three weights differed by up to 10 % and the node pattern was no longer cancelled. A pattern of duty errors (true and complement edges moving apart) also passes interpolation largely unchanged, as it does for any averaging of neighbouring phases.

## Fix

Each node's square wave is integrated into a ramp and sliced again before the true and complement split. The ramp crosses its own mean in the middle of each high and low interval, so the second slicer's edges are half a period apart whatever the node's duty. The taps then sit within about 1 % of 50 % duty, and the remaining error comes from the slicers, as described in the note on self-biased slicers on small ramps.
