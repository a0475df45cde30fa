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

## Fix (open)

The inter-node delay needs the stage delays balanced in the ring itself, for example a shorter rppd load (4.5 um is still at the upper locking edge, see the load sweep) or a wider stage 2 load, then the drift and locking figures rerun. The duty of each node can be trimmed by moving its slicer's trip point away from mid supply with its own PMOS-to-NMOS ratio, since the feedback resistor holds the input mean at the output mean. A skew in the phase drivers would correct only one rate and corner and is not used.
