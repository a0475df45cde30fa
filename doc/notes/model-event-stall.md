# model: ngspice stalled once the loop model had locked

The first loop model stalled after some tens of microseconds in lock. ngspice kept printing the same time without an error, for example at 43.36 us in a 60 us closed run at ratio 2, and at 45 to 56 us in cold starts at ratio 0. The run never returned.

The pump's static offset was a delay on the rising edge of the dn side. At lock the charges balance, so the loop settles where the delayed up and dn edges coincide. Two XSPICE events then fall a few attoseconds apart, the analog time step between them is lost in rounding, and the transient stops advancing. Any construction whose equilibrium puts two detector edges on top of each other does the same, which is why the offset is no longer a delay.

The offset is now a current mismatch over the reset pulse, the time that both sides conduct. The side that starts first is weaker by overlap / (overlap + |offset|), so at lock fb leads or trails the reference by the fitted offset and every edge stays apart by it. An offset below 2 ps is taken as 2 ps with fb early.

| run (loop model, typical development parameters) | before | after |
|---|---|---|
| closed loop at ratio 2 from preset codes (band 21, trim 13, pump 11), 2.4 ns start error, 60 us | stalled at 43.36 us | completes in 13.6 s, final phase error -7.3 ps |
| cold start at ratio 0 with the early closing error | stalled at 56.0 us | completes, locked at 27.89 us after release |
