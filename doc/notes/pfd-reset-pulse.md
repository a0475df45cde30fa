# Detector: reset pulse on the flat part of the pump's width curve

The doubled reset pulse went with the cascoded pump and was not kept with it, so the detector keeps its landed reset pulse (pump gain attempts).

## Cause

In lock both up and dn are as wide as the detector's reset pulse, 0.33 ns at fast, 0.45 ns at tt and 0.64 ns at slow. The pump's level shifters and switch drivers widen a pulse by an amount that is constant only above some width. With the cascoded pump's drivers a pulse of 1 to 1.5 ns is widened by a fixed amount, but between 0.75 and 1.05 ns the up path at slow adds 0.29 ns per ns of width and the dn path 0.31 ns per ns, and at tt between 0.56 and 0.76 ns the up path adds 0.23 ns per ns. The shifter alone is flat above 0.65 ns at slow (164 ps of widening at 1.05 ns, 154 ps at 0.65 ns, 73 ps at 0.45 ns and 444 ps at 0.3 ns). Near lock such a slope multiplies the pump's gain.

## Fix

The reset delay has four inverters on 0.5 um channels in place of two on 0.3 um, which doubles the reset pulse. The delay that samples up and dn for wide (`pfd_delay`) grows by about the same time, so the wide threshold stays near where it was. Its rppd resistor is 66 um long in place of 43 um.

## Results

benches/pfd_wide.sp through tools/deck.tcl, schematic:

| corner | reset pulse, before | reset pulse, after | sample delay, after | wide threshold up / dn, before | after |
|---|---|---|---|---|---|
| tt | 455 ps | 920 ps | 1.49 ns | 0.449 / 0.449 ns | 0.465 / 0.465 ns |
| slow | 638 ps | 1313 ps | 1.87 ns | 0.465 / 0.473 ns | 0.387 / 0.387 ns |
| fast | 335 ps | 673 ps | 1.17 ns | 0.379 / 0.387 ns | 0.426 / 0.426 ns |

A longer reset pulse raises the static offset that a given up and dn mismatch gives, so the pump's current match must be held well inside its 2% row (see the pump attempts).
