# ilfd: node slicers at slow and cold

## Symptom

At slow transistors with wcs passives, vdd 1.14 V, vddh 2.375 V and -40 C, a crossing that the specification's ranges include, the ring core of the extracted divider ring still oscillates on the bias cell's own vddr. The node slicers, however, do not give a full swing. The feedback pair and the six phases stop following the ring, fb read at mid-supply gives a trim table that is not monotonic, and pll_ctrl's trim search ends at a range end with cal_error. The run was a deck outside the project's benches, with the lane, cml_div2 and counter loads on the extracted ring. It is not committed, so this note gives no figures from it. The same deck at fast and hot locked and gave the six phases in order.

## Cause

Not found by a run. Each node slicer is a self-biased inverter with a stacked footer. Its gate is AC-coupled to the ring node through a small cap (about 14 fF), kept light on the ring. At slow and cold the ring's swing is smaller, because vddr is lower, and the inverter has less overdrive at 1.14 V with ss thresholds at -40 C. The likely cause is that the slicer then runs as a linear amplifier and no longer switches. This is an inference from the circuit and the swings seen, not a measured split.

## Fix

Not built. It belongs in the slicer chain: more gate swing or more gain ahead of the square slicer, kept light on the ring node. It must be checked at this crossing on the extracted ring, with a run that shows fbp and ph0 to ph5 toggling and a monotonic trim table. Until then the failure stands under `crossings` in signoff/pending.
