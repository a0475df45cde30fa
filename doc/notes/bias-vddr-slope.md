# Bias cell: bent vddr slope and load drop

The first vddr reference was a Vbe multiplier fed by a 43 uA PTAT current, followed by an open npn13G2 emitter follower. The multiplier transistor received what was left of the feed after the Vbe current in its lower resistor and the PTAT sink had been taken, which was 25 uA at 125 C but only 5 uA at -40 C. Its Vbe fell with that current, so vddr bent at the cold end (1.061, 1.112 and 1.166 V at -40, 27 and 125 C), and shortening the lower resistor for more slope starved the transistor further (1.015 V at -40 C). The follower's own Vbe also moved by 18 mV from 0.66 to 1.5 mA at -40 C, and vddr fell to 1.028 V at the slowcold corner with 1.5 mA (vddr operating point, schematic).

The reference is now a loop that senses vddr. A degenerated npn13G2 compares the sum of its Vbe and two PTAT drops with vddr and drives the follower through a PMOS buffer, which keeps the follower's base current out of the error amplifier. Every current in the loop is a fixed copy of the core's currents, so the slope no longer depends on a difference of currents. A Vbe plus PTAT sum cannot reach 1.1 V with a slope of +0.37 mV/K, so a 1.1 uA copy of the Vbe current is taken out at the sensing node. At tt with 0.66 mA, vddr is 1.073, 1.101 and 1.135 V at -40, 27 and 125 C, and it stays between 1.071 and 1.139 V at every corner for loads from 0 to 1.5 mA, with a load drop below 0.1 mV (vddr operating point, schematic). A 0.1 mA load step with the ring off shows no overshoot at any corner, and the start-up bench settles within 0.38 us at every corner in both supply orders (schematic).
