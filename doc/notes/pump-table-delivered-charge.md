# Pump table: the charge the pump delivers

## Symptom

The loop bandwidth at fast was 1.495 to 1.496 MHz at the three ratios, against at least 1.5 MHz (model bench, whole CI run of commit 8e0f807). At tt it was 1.525 to 1.551 MHz, near the bottom of the window, where the architecture aims at 1.6 to 2.4 MHz.

## Cause

The pump table sets the code so that the programmed current times Kvco / f stays at 150 uA x 0.11 per volt. Near lock, however, the pump delivers only part of its programmed charge (pump_gain 0.815 at tt, 0.756 at slow and 0.862 at fast, same run), because of charge sharing between the current arrays and the steering switches (pump gain attempts). The loop gain was short by the same factor.

## Fix

tools/pump_table.tcl divides the target by the delivered share at each corner's pick and interpolates between the picks as before. rtl/pump_table.svh was generated again from the same vco band tables. The codes at the picks are now 13, 15 and 10 at tt, slow and fast for ratios 0 and 1, and 13, 15 and 9 for ratio 2, against 10, 13 and 8 before. At slow the code reaches 15, the top of the range, so the loop gain there stays 11 to 14% short of nominal.

## Results

| run | corner | bandwidth, ratios 0 to 2 | phase margin | pump code | settle_error_ps | lock_error_ps | correction_ok |
|---|---|---|---|---|---|---|---|
| whole CI run of commit 8e0f807, old table | tt | 1.525 to 1.551 MHz | 64.0 to 64.2 deg | 10 | 47.8 | 40.75 | 1 |
| same | slow | 1.592 to 1.612 MHz | 65.2 to 65.3 deg | 13 | 87.5 | 25.0 | 1 |
| same | fast | 1.495 to 1.496 MHz | 61.8 to 62.1 deg | 8 | 14.2 | 48.45 | 1 |
| `signoff sim ... model --corner fast`, new table | fast | 1.649 to 1.805 MHz | 61.8 to 62.2 deg | 9 to 10 | — | — | — |
| `signoff sim ... loop --corner slow`, new table | slow | — | — | 15 | 73.3 | 22.8 | 1 |

Both runs used a clone of commit 01aeaee with the new table, and the extracted divider ring. The model bench at fast took 8.3 minutes of processor time and the loop bench at slow 15.8. The other corners of the new table are judged in the next whole CI run.

## Boost dropped

The boost was taken out again. Icp comes from a voltage over rppd and so tracks R1, and a code that also made up for the pump's own charge undid that tracking and hid a loss that moves with vctrl. The pump's charge is now judged by its own rows on the pump bench, and tools/pump_table.tcl sets the code from the oscillator's gain alone. `make rtl/pump_table.svh` on the same band tables gives:

| ratio | tt: band, code | slow: band, code | fast: band, code | residual of the loop gain |
|---|---|---|---|---|
| 0 | 12, 10 | 19, 13 | 1, 8 | -0.5, +2.7, -1.7 % |
| 1 | 18, 10 | 25, 13 | 9, 8 | -0.5, +1.1, -1.8 % |
| 2 | 23, 10 | 29, 13 | 15, 8 | -1.3, -0.9, -0.5 % |

Every pick now lies inside 0 to 15, where slow was clamped at 15 with the boost. The loop's bandwidth with this table was not run here.
