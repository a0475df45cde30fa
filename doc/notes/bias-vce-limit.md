# Bias cell: npn13G2 collector-emitter voltage

The npn13G2 model is specified for vce up to 1.6 V. In the first vddr reference, a Vbe multiplier had its collector at the 1.9 V reference, and the Vbe-over-R loop put two Vbe (1.6 V at -40 C) across its lower transistor. At the multiplier, the high vce moved the vddr slope by about 0.06 mV/K in the model. A diode-connected npn13G2 in series with each collector brought both transistors to about one Vbe.

The multiplier has since given way to a sensing loop (see the vddr slope note), whose sense transistor sits at 0.55 V vce or more. The highest remaining vce is that of the vddr follower, 1.55 V at the fast corner with a 1.5 mA load, and 1.56 V on the core's wide transistor at the same corner (operating point, schematic). During power-up the follower briefly sees up to vddh while it charges the decoupling. The follower has since become an hv NMOS and the core device has a cascode (see the note on the bias cell's safe operating area).
