# Charge pump: drift of the switch gate levels

The cascoded pump that this note describes was not adopted, because its static offset and its spur at slow came out worse than those of the landed pump (pump gain attempts, attempts 5 to 11). The landed pump stays in the cell.

## Symptom

At slow and vctrl 1.8 V the cascoded pump gave a gain near lock of 0.105 on the lead side and a static offset of -398.5 ps on the pump bench (commit fabd44d). A scratch staircase with fb at zero offset for eight cycles (code 13, the pump bench's detector, bias cell, filter and solver set, cell of commit dd12cf9) showed that the charge of each cycle never settled. It rose from -2.0 fC in the first cycle to +34.3 fC in the eighth, while vctrl climbed from 1.80 to 1.84 V.

## Cause

The last stages of the switch drivers take their rails from the gate levels, so every pulse moves charge from vsn to vln and from vhu to vsu. Those levels come from diodes fed with one or two units, and this mean current pulls them away from their DC values over many cycles. In the same run vsn fell from 1.54 to 1.39 V, vsu rose from 0.91 to 1.01 V, vhu fell from 1.57 to 1.53 V and vln rose from 0.69 to 0.72 V, and none of them had settled after 214 ns. vhu is the off level of the up pair. The likely path is that, with vhu lower, the vctrl-side up switch no longer turns fully off at the top of the window, and its leakage between pulses grows as vctrl rises, so the loop pushes vctrl further up. That leakage was not probed.

Two scratch runs showed that the drift is the cause. With the four rails of the last stages taken from ideal unity-gain copies of the four levels (a diagnosis only), the charge at zero offset settled within two cycles at -1.9 fC. With only vsu and vsn made four times stiffer, vhu still fell to 1.52 V and the charge still rose, to +20.8 fC in the sixth cycle.

## Fix

Each gate level can be fed with more current, with its diode widened by the same factor, so that the level stays where it was and the drivers' mean current is a smaller part of the diode current. This was tried at twice and four times the units (attempts 10 and 9 in the pump attempts). Both removed the drift at slow and 1.8 V, but on the pump bench pump_gain at tt and fast, pump_gain_lock at tt and pump_offset at tt and fast came out slightly worse than before, and the pump drew 0.2 and 0.6 mW more. The cell was therefore left as it was.

| legs (vsu, vsn, vhu, vln) | charge at zero offset, cycles 1 to 6, slow, 1.8 V, code 13 | pump power at tt, code 10 |
|---|---|---|
| 2, 2, 1, 1 units (before) | -2.0, +13.8, +20.0, +24.4, +27.5, +30.1 fC | 1.86 mW |
| 8, 8, 1, 1 units | -2.5, +12.5, +16.9, +19.2, +20.2, +20.8 fC | not run |
| 4, 4, 2, 2 units | -4.4, +5.4, +5.9, +6.0, +5.9, +5.9 fC | 2.06 mW |
| 8, 8, 4, 4 units | -6.2, +1.9, +1.7, +1.6, +1.5 fC (five cycles) | 2.46 mW |

The charges come from scratch staircases (schematic, ngspice through the pump bench's deck at slow). The power is the operating point of the cell alone at vctrl 1.2 V with an ideal 25 uA reference and both pairs steered to idle. A follower on each rail would hold the levels for less current. It was not tried.
