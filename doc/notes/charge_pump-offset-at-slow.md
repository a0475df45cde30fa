# Charge pump: static offset at the slow corner

## Symptom

On the drawn divider ring, run T of the loop bench at slow gave correction_ok = 0 (`signoff sim signoff/mekringphase.toml loop --corner slow`, commit cbd5021). The planted error started at +36.8 ps and the loop carried it to -59.2 ps, where it stayed: the last ten errors were larger than the start. An earlier run on the schematic ring started at +64.7 ps and ended at -60.5 ps, so that row was met there only because its start happened to be larger.

## Cause

The loop settles at the pump's static offset. The pump bench (benches/pump_offset.sp, code 11, schematic) gave -44 ps at slow and vctrl 1.2 V, -65 ps at 1.7 V, and -26 ps at tt. The positive charge that the up pair leaves at turn-off is not cancelled by the dn pair, and the balance is worst at slow. In the whole loop the offset is some 14 ps more negative at slow, and the ten cycles of run T start only 50 ps from lock. So the first correction had the right sign, but the loop then went on to its own lock point beyond the start.

The offset also shaped the settling run (run S). At slow the preset vctrl lies about 57 mV below the lock level, so the error approaches its end value from the late side. At tt and fast the preset lies above the lock level, and the error approaches from the early side. A negative offset had been shortening the slow corner's tail.

## Fix

The last stage of the dn vctrl-side driver (xdu_2n, whose slow fall turns the dn switch off) is now 0.6 um wide in place of 1 um. The dn switch stays on a little longer at the end of each pulse, which adds dn charge. That added charge grows at slow, where the residue is largest. Three other sizes were tried on the same bench:

| xdu_2n | slow, 0.7 / 1.2 / 1.7 V | tt, 0.7 / 1.2 / 1.7 V | fast, 0.7 / 1.2 / 1.7 V | gain at 1.2 V, slow / tt / fast |
|---|---|---|---|---|
| 1 um, 0.45 um long (before) | -16.9 / -44.2 / -65.0 ps | +1.4 / -25.8 / -45.7 ps | +28.7 / +0.5 / -32.9 ps | 1.13 / 0.98 / 0.91 |
| 0.8 um | -0.2 / -28.6 / -48.4 ps | +11.8 / -13.7 / -33.5 ps | +33.2 / +9.4 / -22.2 ps | 1.12 / 0.98 / 0.90 |
| 0.6 um (kept) | +21.5 / -8.4 / -26.8 ps | +26.2 / +1.5 / -17.5 ps | +42.7 / +18.7 / -8.7 ps | 1.12 / 0.97 / 0.90 |
| 1 um, 0.9 um long | +26.1 / +9.3 / -0.2 ps | +22.0 / +8.1 / +0.6 ps | +30.1 / +12.1 / +0.9 ps | 1.14 / 0.97 / 0.90 |
| 1 um, and the up driver's xuu_2p 3 um | -4.8 / -31.7 / -44.1 ps | +11.5 / -16.3 / -32.3 ps | — | 1.13 / 1.00 / — |

The offset is positive when fb comes after ref. The 0.9 um long device gives the flattest offset over corners and vctrl, and the loop with it ended run T at -3.5 ps at slow. Its run S at slow, however, gave settle_error 102.6 ps against 100, because its tail there now approaches zero from the late side with no offset to meet it. The 0.6 um width leaves a small negative offset at slow, where run S needs it, and moves tt and fast towards zero, where the tails approach from the early side. The pump's gain near lock is unchanged.

## Results

Loop bench (`signoff sim signoff/mekringphase.toml loop --corner C`, extracted divider ring, each run in a clone of commit d01351d with the pump change):

| xdu_2n | corner | ten_start_error_ps | lock_error_ps (last error of run T) | correction_ok | settle_error_ps | processor time |
|---|---|---|---|---|---|---|
| 1 um (before, CI run of commit d01351d) | slow | 36.77 | 59.19 (-59.2) | 0 | 46.63 | — |
| 1 um, 0.9 um long | slow | 36.77 | 29.21 (-3.5) | 1 | 102.6 | 15.7 min |
| 1 um, 0.9 um long | tt | 54.36 | 41.78 (+3.5) | 1 | 43.7 | 14.4 min |
| 0.6 um | slow | 36.77 | 25.0 (-21.7) | 1 | 87.5 | 13.6 min |
| 0.6 um | tt | 54.36 | 40.75 | 1 | 47.76 | 14.5 min |
| 0.6 um | fast | 55.68 | 48.45 (+32.0) | 1 | 14.2 | 18.0 min |

The slow corner's settling still leans on the offset. Its preset vctrl comes from the bias cell's vpre, about 57 mV below the lock level at band 29, and the tail from there takes most of the run. A preset nearer the lock level is the lasting fix, and it is not made here.
