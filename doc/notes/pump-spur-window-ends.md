# Reference spur at the ends of the vctrl window

The spur bench judges the ripple at the vctrl where the loop locks at N = 32. It now runs the same walk with vctrl preset at 0.6 and at 1.8 V, band and pump code held, and prints ref_spur_low_dbc and ref_spur_high_dbc besides ref_spur_dbc. The oscillator runs off its lock frequency in those two runs. Its gain there is the slope of the quadratic through its frequencies at 0.6, 1.2 and 1.8 V, so no run is added for it.

The walk was widened from 50 to 150 ps either side, because the cascoded pump's zero-charge point lies at +99 ps at tt and +129 ps at fast in this deck, outside a 50 ps walk.

## Results

`signoff sim signoff/mekringphase.toml spur --corner C`, schematic, at commit ecf39a8:

| corner | band, pump code | ref_spur_dbc (lock) | ref_spur_low_dbc (0.6 V) | ref_spur_high_dbc (1.8 V) | zero-charge point (lock, 0.6 V, 1.8 V) | processor time |
|---|---|---|---|---|---|---|
| tt | 23, 10 | -47.76 | -55.13 | -47.23 | 98.8, 122.6, 68.3 ps | 6.53 min |
| slow | 29, 13 | -46.40 | no figure | not run | 56.3 ps, -, - | 4.83 min |
| fast | 15, 8 | -46.78 | -53.04 | -47.31 | 129.0, 80.9, 141.7 ps | 7.98 min |

At slow the lock point gave -46.40 dBc, but in the walk at 0.6 V the charge of the cycles did not rise with the offset, so the bench stopped there and signoff read no ref_spur figure at slow. This follows the pump's behaviour at slow and 0.6 V (its gain near lock 0.63 on the lead side in the pump bench) and is not a fault of the walk. With the two added walks the bench's wall time (394 s at tt, 481 s at fast) is past a third of its 12 minute limit.
