# Charge pump: up and dn match at the bottom of the window

The cascoded pump that this note describes was not adopted, because its static offset and its spur at slow came out worse than those of the landed pump (pump gain attempts, attempts 5 to 11). The landed pump stays in the cell.

## Symptom

The first pump bench runs on the cascoded pump gave 2.36% of up against dn current at tt and 2.34% at fast, both at vctrl 0.6 V and against at most 2% (`signoff sim signoff/mekringphase.toml pump` at commit 2a47496). At 1.2 and 1.8 V the two currents matched within 0.4%.

## Cause

Two things added up at 0.6 V:

- The replica amplifier works on its pmos input pair alone there, and its input offset rose from 0.9 mV at 1.2 V to 5.2 mV at 0.6 V (fast, DC sweep of the cell with an ideal reference and no shunts). Across the 40 kOhm that joins the replica to idle, that offset sets the up sources 130 nA away from the dn sinks on a 12.5 uA replica.
- The bench's solver sets carried the loop decks' 1e8 Ohm shunt on every node, and on the replica's high-impedance nodes these shifted the match further.

## Fix

The replica resistor is 80 kOhm, which halves the current error a millivolt of offset gives (0.1% a millivolt), and the pump bench's solver sets keep 1e12 Ohm shunts, as the spur bench does.

## Results

Worst mismatch over vctrl 0.6 to 1.8 V at the table's code, pump bench:

| commit | replica resistor | shunts | tt | slow | fast |
|---|---|---|---|---|---|
| 2a47496 | 40 kOhm | 1e8 Ohm | 2.36% | no figure | 2.34% |
| 2582b79 | 80 kOhm | 1e8 Ohm | 1.90% | no figure | 1.77% |
| fabd44d | 80 kOhm | 1e12 Ohm | 0.349% | 0.244% | 0.434% |

The replica loop showed no ringing in the staircase transients with 80 kOhm, but its phase margin was not measured.
