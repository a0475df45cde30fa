# Bias cell: xqs during slow supply ramps

## Symptom

The start-up bench ramps each supply in 1 us, with one supply 1 us after the other, and on those ramps every npn13G2 in the cell stays within its rows. With 20 us ramps in which vddh rises together with vdd or after it (typical and slow corners, and fast, with en following vdd), the vddr error amplifier xqs goes above 1.6 V of collector-emitter voltage during the ramp, against the cell's own row. With vddh first, or with 1 us ramps, it stays within the row. The runs were decks outside the project's benches and are not committed, so this note gives no figures from them.

## Cause

xqs's collector vg is held by the dominant-pole cap xc_b and pulled up through xmp_g from vddh. While the vddr loop is not yet regulating, vg follows vddh, and xqs takes that voltage across its collector and emitter. The cascodes added for the safe operating area (Bias cell: npn13G2 safe operating area) cover xq2, xq3 and the followers, not xqs.

## Fix

Not built. The cell's own pattern points to an hv NMOS between vg and xqs's collector, or a clamp on vg while the loop is not regulating. This needs a start-up bench with slow ramps in both orders to show the row met. Until then it stands as `bias_slow_ramps` in signoff/pending.
