# Charge pump: charge lost at the switch source nodes

The steering switches conduct in triode over most of the vctrl window, so their common source nodes (pu for the up pair, pd for the dn pair) follow vctrl. During a pulse vctrl moves by the pump current over the shunt capacitance (about 300 mV/ns at 150 uA into 0.5 pF). Charging pu or pd takes part of the pump current, and that charge is returned to the idle node when the pair switches back. The loop filter therefore receives less charge than the pulse width times the current.

With 30u/0.45u pmos and 10u/0.45u nmos switches, a 1 ns net up pulse delivered 111 fC instead of 150 fC (tt, schematic). The switches were reduced to 10u and 4u, which gives 131 fC and keeps the up current within 2% of its value at vctrl = 1.8 V in the slow corner. Smaller switches (6u and 2.5u, 139 fC) lose 10% of the up current at vctrl = 1.8 V in the slow corner, because the supply is 2.375 V there.

For the short pulses in lock the effective gain is about 0.7 of the nominal current (see the small-signal charge per phase offset in the pump notes). The remaining cause is the drain capacitance of the unit sources and the switch channels. A cascode between the sources and the pairs, or pairs that stay in saturation, would isolate it, but neither fits in the 0.575 V left above vctrl = 1.8 V at the slow corner with the present units. Until then the loop model must take the pump gain from the transient bench and not from the DC current.
