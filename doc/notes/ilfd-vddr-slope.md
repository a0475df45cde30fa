# ilfd: free-running frequency falling with vddr

## Symptom

The first ring sizings (stage 1 PMOS 8 um against an injection NMOS of 4 to 8 um, PMOS load of stage 2 at 3 um or more) oscillated with a frequency that did not rise with vddr. At 27 C the frequency fell by up to 120 %/V around 1.1 V, and at 125 C it saturated above 1.15 V. A supply with a temperature slope cannot hold such a ring, because the sign of the correction changes across the range.

## Cause

Two of the six edges get slower as vddr rises. Node 1 is discharged by the injection NMOS at the current that vinj sets, which does not grow with vddr, while its swing does. Node 3 is charged through the rppd load and must rise further before stage 1's PMOS turns off. Where the node swings are not yet clipped, a larger vddr also enlarges the swings and slows the ring, which is the same self-biasing that widens the locking range (Frequency Division, section 7.6).

## Fix

The stage 2 and stage 3 NMOS were made wider than the stage 1 PMOS (7.5 um each against 7.5 um, with a 4.5 um injection device), the stage 2 load was cut to a 1.5 um PMOS, and the rppd load was lowered to about 2 kOhm. The vddr-driven edges then dominate, the swings clip at every corner, and the frequency rises with vddr at all three temperatures. The grid that chose this point ran the ring core with ideal node capacitance at the typical corner (schematic).

## Remaining limit

The complete block at code 8 still shows a shallow minimum near 1.05 V (568 MHz at 27 C against 580 MHz at 1.0 V), where the swings stop clipping. Above 1.06 V the frequency rises at about 90 %/V at every temperature, and the slope of +0.37 mV/K keeps vddr between 1.075 and 1.136 V, inside that region.
