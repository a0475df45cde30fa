# ilfd: complement path lagging the true path

## Symptom

With the first duty-corrected node chain, the complement output of every node lagged its true output by about 6.5 degrees (30 ps) at 600 MHz, at both transitions. The six taps then alternate early and late by about 3 degrees, a pattern that the three-tap interpolation only reduces to a third.

| node chain | true rise to complement fall | true fall to complement rise | worst gap |
|---|---|---|---|
| pass gate split fed by the slicer | 6.3 to 7.1 degrees | 6.7 to 7.1 degrees | 5.9 degrees |
| cross-coupling at full path strength | 6.0 to 7.1 degrees | 6.9 to 7.1 degrees | 5.9 degrees |
| full-swing inverter ahead of the split | 0.2 to 1.0 degree | 0.9 to 1.0 degree | 5.6 degrees |

Schematic, typical corner, trim code 8 injected at 1.2 GHz with 0.4 V swing, rising 0.6 V crossings after 175 ns (plain decks of the form of `benches/ilfd_phase_spacing.sp`, run outside CI). The worst gap of the last row is limited by the duty residue of the interpolator note, not by the split.

## Cause

The duty-correcting slicer works on a ramp of about 0.1 V and its output swings only from about 0.1 to 1.1 V with slow edges. An inverter restores such an edge at its own trip point, while the pass gate passes it on with its on-resistance into the next gate, so the two paths see the same soft edge differently. Cross-coupled inverters of the full path strength did not pull the pair together.

## Fix

One inverter (0.75 / 1.5 um) restores full swing ahead of the split. Both paths then start from a sharp edge, and the pair is aligned within 1 degree.
