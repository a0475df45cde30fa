# Charge pump: driven level shifters

The up and dn pulses cross from the detector's vdd domain into the pump's vddh domain through one level shifter each. Near lock the pump must turn a difference in pulse width into the same difference in charge, so every stage from the detector to the steering switches has to settle within the shortest pulse (the reset pulse, 0.33 to 0.64 ns over the corners).

## Cause

The cross-coupled shifters fell through an 8u nmos and rose only through a 1u latch pmos. The end of each pulse came from the slow rise, whose delay depended on how far the latch had moved during the pulse, so a small difference in width came out stretched. Near lock the pump delivered 1.9 to 3.7 times its programmed charge per picosecond of phase error (0.28, 0.56 and 0.19 fC/ps at tt, slow and fast, against 0.15 fC/ps at 150 uA).

## Fix

The shifter (`charge_pump_shift`, one subcircuit for up and dn) drives both edges from a settled node. Its output outb falls through an 8u nmos when the input rises, against a long keeper only. The inverted output (arm) then enables a series nmos pair on a node e whose pmos precharge turns off at the same time. When the input's complement rises at the end of the pulse, e falls without contention and pulls outb up through a 4u pmos, after which e is precharged again. Neither edge depends on the state that the other one left.

The switch drivers after the shifters are as before: both gates of each steering pair follow the shifter output, one through two inverters and the other through a pass gate and an inverter, with skewed last stages so that each pair makes before it breaks. With vdd low the shifter input stays low and the keeper holds outb high, which leaves the switches off. The vdd detector now clears only the static latches of the code and preset bits (`charge_pump_level`).

The step is 12.5 uA, so the current is (code + 1) x 12.5 uA, 150 uA at code 11 and 200 uA at code 15, from the same 25 uA iref. Every source and sink is a copy of one 12.5 uA unit (nmos 8u/4u, pmos 20u/4u in two fingers) behind its own copy of the series switch, and the 25 uA reference diodes are two units.

## Results

All figures are from the schematic, run through tools/deck.tcl. The shifter alone (benches/pump_shift.sp) widens a pulse by a fixed amount.

| corner | widening at 0.25 ns | widening at 1 ns | spread over 0.25 to 1 ns |
|---|---|---|---|
| tt | 71 ps | 113 ps | 42 ps |
| slow | 444 ps | 164 ps | 371 ps |
| fast | 79 ps | 80 ps | 1 ps |

The shifter's load in this deck is that of the pump (a pass gate, a 1u inverter and a 4u inverter). At slow a 0.25 ns pulse is widened much more than a longer one, because arm has not risen when the pulse ends, so e falls late. The reset pulse is 0.64 ns at slow, so in the pump the shifter works on the flat part of this curve, but the slope between 0.4 and 1 ns is still 1.15 there.

The pump gain (benches/pump_gain.sp) is the charge per cycle delivered to the loop filter cell, per second of phase offset and per ampere of programmed current, with ref and fb from sg13g2_buf_1 at 37.5 MHz and vctrl started at 1.2 V. Lead is the slope between fb leading by 0.1 ns and by 1 ns, lag the same with fb lagging, and centre the slope between 0.1 ns of lead and 0.1 ns of lag. Each offset is held for two cycles and the second one is measured.

| code | tt lead / centre / lag | slow lead / centre / lag | fast lead / centre / lag |
|---|---|---|---|
| 1 | 0.82 / 0.93 / 0.81 | 0.83 / 1.16 / 0.81 | 0.83 / 0.79 / 0.80 |
| 8 | 0.85 / 0.96 / 0.85 | 0.88 / 1.14 / 0.88 | 0.84 / 0.89 / 0.81 |
| 10 | 0.86 / 0.97 / 0.86 | 0.89 / 1.14 / 0.89 | 0.84 / 0.89 / 0.82 |
| 11 | 0.86 / 0.97 / 0.86 | 0.89 / 1.14 / 0.89 | 0.84 / 0.90 / 0.82 |
| 13 | 0.86 / 0.98 / 0.87 | 0.90 / 1.14 / 0.89 | 0.84 / 0.90 / 0.83 |
| 15 | 0.86 / 0.99 / 0.87 | 0.90 / 1.14 / 0.88 | 0.84 / 0.91 / 0.83 |

Against the first pump's 1.9 to 3.7 the stretch is gone, but the 15% window is not held everywhere. The lead and lag slopes sit at 0.80 to 0.90, and the centre slope at slow is 1.14 to 1.16. A probe on the steering switches (tt, code 11, schematic, adaptive steps whose total charge agreed with the 10 ps run) showed where the long-pulse charge goes. From 0.1 to 1 ns of lag the up switch delivered 137 uA per extra nanosecond instead of 150 uA, and the dn switch, whose pulse width does not change, took 7.5 fC more from vctrl. During a lone pulse vctrl moves by the current over C2 (about 0.3 V/ns at 150 uA), pu and pd follow it through the steering switch, and their capacitance (the drains of the whole source or sink array, some 100 to 200 fF) is charged from the pulse and later returned to the idle node. The centre slope at slow above 1 comes from the shifter, as the table above shows.

The static offset (fb after ref is positive) follows from the charge at zero offset and the centre slope. At code 11 (benches/pump_offset.sp):

| corner | vctrl 0.7 V | vctrl 1.2 V | vctrl 1.7 V |
|---|---|---|---|
| tt | +1 ps | -26 ps | -46 ps |
| slow | -17 ps | -44 ps | -65 ps |
| fast | +29 ps | +1 ps | -33 ps |
| fasthot | -1 ps | -27 ps | -50 ps |

The first pump moved from +18 ps at 0.7 V to -48 ps at 1.7 V (extrapolated) at tt, so the movement over the window is down from about 66 ps to 47 ps at tt. It is 48 ps at slow and 62 ps at fast, which is less of a cut than asked. At 1.2 V the offset also depends on the code, from +149 ps at code 1 to -35 ps at code 15 at tt (+271 ps to -14 ps at fast, +36 ps to -44 ps at slow, from the gain deck), because a fixed charge of about 4 fC per cycle weighs more at a small current.

The up and dn currents at code 11 over vctrl 0.6 to 1.8 V (benches/pump_match.sp):

| corner | worst mismatch | up current over programmed | dn current over programmed |
|---|---|---|---|
| tt | 1.5% | 1.003 to 1.005 | 0.991 to 1.005 |
| slow | 2.1% | 0.980 to 1.001 | 0.989 to 1.001 |
| fast | 1.9% | 1.008 to 1.010 | 0.991 to 1.009 |
| fasthot | 1.4% | 0.997 to 1.006 | 0.991 to 1.005 |

At slowcold the operating point of this deck fails gmin and source stepping and falls back to a transient operating point, and the sweep was stopped after 3 minutes without a result.

The pump draws 1.37 mW at tt, 1.31 mW at slow, 1.43 mW at fast and 1.30 mW at fasthot near lock at code 11, including the 25 uA reference (benches/pump_offset.sp).

## Open points

- The gain window of 15% is not met at every code and corner (table above). A pair of cascodes between the arrays and the steering switches (56u pmos and 24u nmos with their own bias) was tried on the schematic at tt and slow. It cut the capacitance at pu and pd by some four times, but raised the slopes only to about 0.9, took 4% off the up current at vctrl 1.8 V at slow and code 15, and made the offset move by 138 ps over the window at tt, so it was not kept. Those runs used adaptive steps, which later proved to move the charge near zero offset by up to 5 fC.
- Wider shifter devices (12u pull-down, 6u pull-up, a 2u/4u arm inverter and a 6u series pair) cut the spread at slow from 371 ps to 73 ps and at tt from 42 ps to 25 ps in benches/pump_shift.sp. In the pump (benches/pump_gain.sp at codes 1 and 11) they bring the centre slope at slow to 1.04 to 1.06, but lower it at tt to 0.83 to 0.94, and leave the lead and lag slopes where they were, so they were not kept either.
- benches/pump_gain.sp takes about 15 minutes a corner and benches/pump_offset.sp about 6 on this machine, because near zero offset the charge needs a fixed 10 ps step. Adaptive steps with a tighter truncation error or relative tolerance gave centre slopes off by up to a factor of two at fast.
- At slowcold no operating point was found for the pump. The offset deck stops with a failed transient operating point (timestep too small), and the match deck was stopped after 3 minutes in its fallbacks. The cause has not been found, and the gain deck has not been run at slowcold or fasthot.
