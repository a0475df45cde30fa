# Charge pump: static phase offset

In lock the detector gives up and dn pulses of about 0.44 ns each cycle (tt). The pump must turn such a pulse into a full switch of both steering pairs, so that the net charge into the loop filter is zero when ref and fb are aligned. Otherwise the loop cancels the residual charge by holding fb off the reference, which is a static phase offset.

## Cause

Each cross-coupled level shifter has a fast falling edge through its 8u nmos and a slow rising edge through the 1u latch pmos. The vctrl-side switch of each pair was driven from the fast node (lu_ob, ld_ob) and the idle-side switch from the complement (lu_o, ld_o), which rises through the latch pmos alone. In a 0.44 ns pulse lu_o reached only 1.8 V and ld_o only 1.05 V, so the idle-side switches never turned off. Both switches of each pair conducted through the whole pulse, and the current split between vctrl and the idle node in the ratio of the pmos and nmos triode conductances. At tt the up pair put about 108 uA of its 150 uA into vctrl and the dn pair about 85 uA, so each cycle delivered 56 fC up and 43 fC down. The same split explains why the pump gain for short pulses was well below the DC current.

The gate pulse widths differed by 9 ps (about 1.4 fC), and the up and dn currents match within 0.5% at vctrl = 1.2 V. Neither explains the residual.

## Fix

Both gates of each pair now follow the fast shifter node, one through two inverters and the other through a pass gate and an inverter. The last driver stages are skewed so that the switch that turns on always moves first: the up drivers fall fast (4u nmos, 2u pmos) and the dn drivers rise fast (1u nmos, 4u pmos). Without the skew the pass-gate path led by about 50 ps and the up pair broke before it made at turn-on, which charged pu by 70 mV and dumped some 20 fC into vctrl. The dn steering switches were widened from 4u to 8u so that the channel charge each vctrl-side switch releases at turn-off is close to that of the 10u pmos switch. Ports and the shifters are unchanged.

## Results

Testbench: pfd, charge_pump (code 5, iref 25 uA) and loop_filter from the schematics, ref and fb from sg13g2_buf_1 driven by pulse sources at 37.5 MHz, vctrl started at 1.18 V. The charge is the integral of the pump output current over cycles 5 to 12, divided by 8. The offset is where the charge per cycle crosses zero, interpolated from the runs at -20, 0 and +20 ps (fb after ref is positive). It is extrapolated where the crossing lies outside that range.

| corner | residual before | offset before | residual after | offset after |
|---|---|---|---|---|
| tt | +13.5 fC | -90 ps (extrapolated) | +3.7 fC | -13 ps |
| slow | +23.7 fC | -156 ps (extrapolated) | -1.2 fC | +2 ps |
| fast | +11.7 fC | -93 ps (extrapolated) | +2.6 fC | -14 ps |

All figures are from the schematic at vctrl = 1.18 V. The extrapolated offsets before the fix are smaller than the 110 to 126 ps seen in the whole transistor loop, because the charge per picosecond falls further for larger leads of fb.

The offset still depends on vctrl, because the channel charge of the pmos switch grows with vctrl and that of the nmos switch shrinks. At tt it is +18 ps at vctrl = 0.7 V and -48 ps (extrapolated) at 1.7 V, against -74 ps and -110 ps before the fix.

The up and dn currents match within 2.1% over vctrl 0.6 to 1.8 V at tt, slow and fast (pump_match bench). The pump draws 0.551 mA from vddh in this bench at tt, including the 25 uA reference, against 0.545 mA before.

## Detector gain near lock

The charge per picosecond of phase error near lock is now 0.28 fC/ps at tt, 0.56 fC/ps at slow and 0.19 fC/ps at fast, against 0.15, 0.15 and 0.13 fC/ps before. The whole pump current now reaches vctrl during a short pulse, and the slow rising edge of the shifters stretches a difference in pulse width by up to a factor of two at slow. The loop was designed with 0.87 of the pump current, so near lock its gain is now up to four times higher at slow. A shifter with 16u nmos and 2u latch pmos brings the stretch close to unity (0.30 fC/ps at slow) but moves the residual to +8.9 fC at slow and +5.9 fC at tt, so it needs the driver skew tuned again before it can be used.
