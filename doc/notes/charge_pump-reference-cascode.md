# Charge pump: reference without a cascode

The cascoded pump that this note describes was not adopted, because its static offset and its spur at slow came out worse than those of the landed pump (pump gain attempts, attempts 5 to 11). The landed pump stays in the cell.

## Symptom

The first version of the cascoded pump gave 184 uA at code 15 at tt, 190 uA at slow and 176 uA at fast, against 200 uA, while up and dn matched within 0.4% at vctrl 1.2 V. The figures are from a DC sweep of vctrl from 0.4 to 2.0 V with up or dn steered to vctrl in two copies of the cell, each with an ideal 25 uA reference (scratch deck through tools/deck.tcl, schematic).

## Cause

The 25 uA reference ran through a diode-connected pair of units whose drain sat at its gate voltage, about 0.9 V, while the drains of the unit sinks are held near 0.15 V by their cascodes. The units on 2 um channels lose 8 to 12% of their current to that difference in drain voltage. The replica amplifier sets the up sources equal to the dn sinks, so up and dn fell together and the match did not show it.

## Fix

The reference pair now has a cascode like the arrays' own, with its gate at vcn, and the sink gates take the voltage at the top of that cascode. The pmos reference (vgp) is built the same way.

## Results

Same deck and sweep, code 15:

| corner | up, before | dn, before | up, after | dn, after |
|---|---|---|---|---|
| tt | 184.6 uA | 183.9 uA | 199.8 uA | 199.2 uA |
| slow | 190.0 uA | 189.4 uA | 200.4 uA | 199.9 uA |
| fast | 176.9 uA | 175.8 uA | 198.4 uA | 197.6 uA |

The figures are taken at vctrl 1.2 V.
