# ilfd: systematic phase spacing error

## Symptom

In lock at 600 MHz (trim code 8, injection at 1.2 GHz, typical corner, vddr 1.1 V), `benches/ilfd_phase_spacing.sp` measures the rising edges of ph0 to ph5 on the schematic as follows.

| injected swing | ph1 | ph2 | ph3 | ph4 | ph5 | worst gap error |
|---|---|---|---|---|---|---|
| 0.4 V | 49.5 | 131.7 | 178.1 | 245.3 | 307.2 | 22.1 degrees |
| 0.6 V | 52.4 | 133.9 | 170.8 | 248.6 | 309.4 | 23.1 degrees |

Phases are in degrees after ph0. The specification allows 12 degrees including mismatch, and the budget for the systematic part is 5 degrees. The block misses the row.

## Cause

Two errors add. The stage delays of the asymmetric ring are unequal, so the midpoint of node 3's two edges lags its ideal place by about 10 degrees while nodes 1 and 2 sit within 3 degrees. The slicers remove the offset of each node mean, but slicing at the mean gives 50 % duty only for a symmetric waveform. Node 2 rises slowly through its triode PMOS load and falls fast, so its sliced duty is about 54 % and its two edges are each about 8 degrees off. Both errors move with the injected swing, because the injection reshapes the node waveforms.

## Fix

The ring core stays as the specification has it, and the spacing is corrected after it by structure (design note, phase correction). Each node's square wave is integrated into a ramp and sliced again, which puts both of its edges half a period apart around the node's mean timing and removes the duty error. Each phase is then interpolated with equal weights from its own and its two neighbours' square waves through matched rppd, which cancels the node-to-node timing pattern because it repeats every third phase. With the same bench (0.4 V swing, 600 MHz, typical, code 8) the worst gap error fell from 22.1 to 2.4 degrees on the schematic (commit ace26aa). A skew in the phase drivers or a trimmed slicer trip point was not used, since either would hold at one rate and corner only.
