# loop_filter: R1 set from the measured oscillator and pump gain

The plan's filter (R1 20 kOhm, C1 24 pF, C2 0.5 pF with 150 uA) assumed Kvco / f = 0.11 per volt and the pump's full current. The vco bench (schematic, signoff sim at each corner) measured 0.116 to 0.120 per volt at typical, 0.092 to 0.098 at slow and 0.143 to 0.146 at fast. The pump's charge for pulses near 1 ns is 0.87 of the current times the pulse width (pump notes). With 20 kOhm the open loop then crossed unity at 1.82 MHz at typical and 1.48 MHz at slow, below the 1.5 MHz minimum.

R1 is now 22 kOhm, which gives crossovers of 1.99, 1.61 and 2.42 MHz and phase margins of 64, 65 and 62 degrees at typical, slow and fast, from L(s) with the half-period sampling delay and without the ring's lag. C1 and C2 are unchanged. The figures are a hand calculation from the measured gains, not the model's bandwidth rows, which are still pending. The fast corner's gain is 28% above the plan's 0.11 per volt, outside the 15% the plan allows, and is left to the pump code.
