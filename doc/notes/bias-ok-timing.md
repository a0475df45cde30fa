# Bias cell: ok before the outputs settle

The first ok compared the sensed Vbe-loop current against a weak pull-up and rose about 0.1 us before ivco reached 90% of its value (start-up bench, tt, schematic). A plain capacitor on that node would have let ok start high at power-up, because the node starts at 0 V.

The sensed current now charges a 3.8 pF cap_cmim against a weak leak, so only the core's current can raise ok. It now rises 0.03 to 0.2 us after every output is within 2% of its final value, at every corner and in both supply orders, for the start-up bench's ramps only (1 us ramps, one supply 1 us after the other; start-up bench, schematic). The vinj filter was shortened from 52 to 26 kohm at the same time, because with 52 kohm vinj was the last output to settle. An NMOS driven by the inverted en clears the delay while en is low.
