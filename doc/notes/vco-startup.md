# vco: start-up of the symmetric ring in simulation

The ring and its buffer are exactly symmetric, so the operating point is the balanced state and the ring does not start in a noiseless transient. Forcing two ring nodes apart with `.ic` made the operating point fail at the slow corner (gmin and source stepping both gave up, "Transient op failed").

The bench now lets the operating point settle unforced and starts the ring with a 100 ps, 0.5 mA current pulse drawn from outp, which reaches the third stage through the buffer's base-collector capacitance. The first rising crossing comes within 0.4 ns and the period settles within about one more cycle, so each run measures its frequency from 1.25 periods after 0.4 ns (see the note on the vco bench window).
