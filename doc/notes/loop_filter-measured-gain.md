# loop_filter: R1 from the measured oscillator and pump gain

The plan's filter (R1 20 kOhm, C1 24 pF, C2 0.5 pF with 150 uA) assumed Kvco / f = 0.11 per volt. The vco bench (schematic, `signoff sim` at each corner) measured 0.116 to 0.120 per volt at typical, 0.092 to 0.098 at slow and 0.143 to 0.146 at fast.

The first pump delivered only 0.87 of its current in pulses near 1 ns, and with 20 kOhm the open loop then crossed unity at 1.82 MHz at typical and 1.48 MHz at slow, below the 1.5 MHz minimum. R1 was raised to 22 kOhm for a time. The cause in the pump was found and fixed (pump static offset note), the full current now reaches the filter, and R1 is back at 20 kOhm. From L(s) with the half-period sampling delay and without the ring's lag, the crossovers are then 2.08, 1.69 and 2.54 MHz at typical, slow and fast, with phase margins of 64, 65 and 62 degrees. These are hand calculations from the measured gains, not the model's bandwidth rows, which are still pending.

Two things are left to the model and the pump code. The fast corner's oscillator gain is 28% above the plan's 0.11 per volt, outside the 15% the plan allows, which puts the fast crossover just above 2.5 MHz. Near lock the pump's charge per picosecond of phase error is 1.9 times its current at typical and up to 3.7 times at slow, because the slow level-shifter edge stretches small pulse-width differences, so the small-signal crossover in lock is higher than the large-signal one.
