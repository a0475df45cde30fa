# Charge pump: switch drivers of the cascoded pump

The cascoded pump that this note describes was not adopted, because its static offset and its spur at slow came out worse than those of the landed pump (pump gain attempts, attempts 5 to 11). The landed pump stays in the cell.

## Symptom

In the first transient runs of the cascoded pump (slow, code 11, vctrl 1.2 V, fb 1 ns late in the second cycle, scratch deck through tools/deck.tcl, schematic), the cycle at zero offset delivered 14.6 fC instead of about zero and the cycle with 1 ns of lag 187 fC instead of 150 fC. The dn switch never turned on in the short pulses, and after the up pulse pu rose from 1.77 to 2.19 V and took most of the next cycle to come back.

## Cause

Two faults were found in the waves:

- The shifter output (lu_ob, ld_ob) drove the first stages of both driver paths directly. With the larger switches those stages grew, and at slow the shifter then fell only to 0.77 V in a 0.6 ns pulse, so the first stage never switched.
- The last stages swung the switch gates between a bias level and the rail, with skewed pull-up and pull-down to make before break. The off gate returned to its bias level some 0.2 to 0.3 ns after the on gate had left it, so both switches of a pair were off for that time. The array current then charged pu (or discharged pd) towards the rail, and that charge came out later through whichever switch was on.

## Fix

Two light inverters now buffer each shifter, and the last stages swing only between two bias levels (vsu and vhu for the pmos pair, vln and vsn for the nmos pair). vhu is the gate voltage of an up unit and vln that of a dn unit, some 0.3 to 0.5 V past the switch threshold, so the two gates of a pair cross while both switches still conduct and the pair steers like a differential pair. The last stages are sized for equal rise and fall instead of a skew.

## Results

Same deck after the fix, zero offset and 1 ns of lag:

| corner | charge at zero offset | charge at 1 ns of lag |
|---|---|---|
| slow | -5.9 fC | 166.2 fC |
| tt | -11.7 fC | 131.1 fC |

The drivers now pass the pulse, and the gain from zero to 1 ns is 0.95 at tt. The charge at zero offset is still negative at every corner (dn delivers more than up), which is the static offset recorded in the pump attempts. A probe with zero-volt sources in series with the vctrl-side switches at tt gave 150.9 fC through the up switch and 164.3 fC through the dn switch in the cycle at zero offset.

The gate waves show a kick of about 0.3 V on the switch gates, through the gate-drain overlap of the last stages, before each transition. Its charge returns within the pulse.
