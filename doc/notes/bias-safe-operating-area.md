# Bias cell: npn13G2 safe operating area

The kit's model card for npn13G2 (sg13g2_hbt_mod.lib, subcircuit npn13G2) gives vce_max = 1.6 V, and the measured forward range ends at 2.0 V. Every npn13G2 in the bias cell must stay at or below 1.5 V of collector-emitter voltage once started, at every corner and at 125 C with vddh at 2.625 V, and at or below 1.6 V at every instant of both supply ramps.

## Cause

The start-up bench now prints the collector-emitter voltage of every npn13G2 in the cell, at the end of the run and as the largest value over the run, for both supply orders. On the previous cell at tt it found four devices near or above the limit.

| device | role | static, tt / 125 C and 2.625 V | during the ramps, tt / 125 C and 2.625 V |
|---|---|---|---|
| xqf | vddr follower | 1.40 / 1.49 V | 2.50 / 2.62 V |
| xq2 | PTAT core, wide device | 1.36 / 1.43 V | 2.50 / 2.63 V |
| xqb | Vbe-over-R follower | 0.69 / 1.02 V | 2.50 / 2.63 V |
| xq3 | start-up sink | 0.01 / 0.01 V | 2.52 / 2.64 V |

The follower's collector sits at vddh while vddr is 0 V, which lasts until the reference has charged the decoupling. While the cell is held off, the mirror gate lines pg and pc rest at vddh and the core emitters at 0 V, so xq2 and xqb carry the whole supply. The start-up node st is pulled to vddh before the core conducts. At the fast corner (-40 C, 2.625 V) the follower also rested at 1.55 V once started (operating point, previous schematic).

## Fix

Each collector that could reach vddh now has a device that takes the supply.

- The vddr follower is an hv NMOS (xmn_f, 400 um by 0.45 um) instead of an npn13G2. With its bulk at gnd its threshold rises by the body effect, so it is made wide to leave xmp_b enough headroom at slowcold. The PMOS buffer xmp_f is kept because it holds the error amplifier xqs about a gate voltage below vb.
- The Vbe-over-R follower xqb is an hv NMOS (xmn_b). Its gate voltage now sits between n1 and n2, so xqa runs at about one gate voltage of vce (0.9 to 1.1 V) instead of one Vbe.
- xq2 has an hv NMOS cascode (xmn_c2) with its gate on n1. Because n1 is one Vbe plus the gate voltage of the narrower xmn_b, the collector of xq2 sits slightly above its base and the device stays out of saturation at every corner. xmn_dq grounds that collector while the cell is held off.
- xq3 has an hv NMOS cascode from vdd (xmn_c3), which keeps its collector below vdd less a threshold while st rises.

The core, the mirrors and the vddr loop are otherwise unchanged.

## Results

Start-up bench, schematic. Static is the value at the end of the 20 us run, transient the largest over the run, each the worst of both supply orders and of every npn13G2 in the cell. The second figure of each pair is the deck's own rerun at 125 C with vddh at 2.625 V.

| corner | run | static, corner / 125 C and 2.625 V | transient, corner / 125 C and 2.625 V | ok_us, vddh first / vdd first | settle_us, vddh first / vdd first |
|---|---|---|---|---|---|
| tt | signoff sim | 1.025 / 0.936 V (xqa) | 1.111 / 0.947 V (xqa) | 0.321 / 0.285 | 0.191 / 0.183 |
| slow | signoff sim | 0.985 / 0.982 V (xqa) | 0.995 / 0.988 V (xqa) | 0.557 / 0.505 | 0.363 / 0.349 |
| fast | signoff sim | 1.021 / 0.891 V (xqa) | 1.117 / 0.929 V (xqa, xq3 at 125 C) | 0.137 / 0.135 | 0.026 / 0.094 |
| slowcold | tools/deck.tcl | 1.121 / 0.982 V (xqa) | 1.202 / 0.988 V (xqa) | 0.439 / 0.379 | 0.375 / 0.317 |
| fasthot | tools/deck.tcl | 0.894 / 0.891 V (xqa) | 0.944 / 0.920 V (xqs, xqa at 125 C) | 0.223 / 0.213 | 0.062 / 0.123 |

With the bench's ramps (1 us ramps, one supply 1 us after the other), the highest collector-emitter voltage is now that of xqa, about one hv NMOS gate voltage, and no npn13G2 comes within 0.3 V of 1.5 V. With slower ramps in which vddh rises with or after vdd, xqs exceeds 1.6 V during the ramp (failing; note Bias cell: xqs during slow supply ramps). The hv devices take the rest of vddh, which is within their rating.

The outputs moved by at most 0.2 % (ivco and icml at fast), and vddr by 0.5 to 1.5 mV.

Final values at the end of the run, previous cell against this one (start-up bench, schematic, the previous cell with the bench of the same commit run through tools/deck.tcl).

| corner | ivco, icml | icp | vinj | vddr (1 mA load) | ok_us, vddh first |
|---|---|---|---|---|---|
| tt | 99.90 / 99.79 uA | 25.02 / 25.02 uA | 681.3 / 681.2 mV | 1.1009 / 1.0998 V | 0.317 / 0.321 |
| slow | 105.19 / 105.15 uA | 22.69 / 22.72 uA | 709.2 / 709.2 mV | 1.1390 / 1.1376 V | 0.553 / 0.557 |
| fast | 98.16 / 97.99 uA | 27.71 / 27.69 uA | 650.9 / 650.7 mV | 1.0716 / 1.0704 V | 0.133 / 0.137 |
| slowcold | 80.49 / 80.48 uA | 22.76 / 22.77 uA | 738.8 / 738.8 mV | 1.0767 / 1.0762 V | 0.437 / 0.439 |
| fasthot | 128.51 / 128.32 uA | 27.54 / 27.52 uA | 618.5 / 618.3 mV | 1.1303 / 1.1287 V | 0.217 / 0.223 |

vpre is unchanged at every corner.

## vddr against temperature

vddr at the typical corner with a 0.66 mA load, operating point of the previous and the new schematic side by side:

| temperature | previous | new |
|---|---|---|
| -40 C | 1.0734 V | 1.0727 V |
| 27 C | 1.1010 V | 1.0998 V |
| 125 C | 1.1351 V | 1.1329 V |

The slope fell from 0.374 to 0.365 mV/K. The sense transistor xqs now runs at 0.9 V of vce instead of 0.77 V, and its Early effect is the likely cause. With the ring's rise of about 90 %/V above 1.06 V (the ilfd vddr slope note), the 2.2 mV at 125 C and 0.7 mV at -40 C move the ring's free-running frequency by about 0.2 % and 0.06 %. The slope can be restored with xr_a 0.3 um longer and xmp_n 0.04 um wider, following the rule in the cell's comments, which was not done here.

The ring drift bench (ilfd_drift) holds vddr fixed and sweeps temperature, so it does not see this cell and was not rerun.

## Power

The new devices are cascodes and followers in existing branches, so the cell has no new current branch, and its supply currents were not measured again. The datasheet gives 1.56 mW without the ring's current against a budget of 1.5 mW. That excess was not addressed here.
