# Charge pump: charge lost at the switch source nodes

The steering switches conduct in triode over most of the vctrl window, so their common source nodes (pu for the up pair, pd for the dn pair) follow vctrl. During a pulse vctrl moves by the pump current over the shunt capacitance (about 300 mV/ns at 150 uA into 0.5 pF). Charging pu or pd takes part of the pump current, and that charge is returned to the idle node when the pair switches back. The loop filter therefore receives less charge than the pulse width times the current.

With 30u/0.45u pmos and 10u/0.45u nmos switches, a 1 ns net up pulse delivered 111 fC instead of 150 fC (tt, schematic). The switches were reduced to 10u and 4u, which gives 131 fC and keeps the up current within 2% of its value at vctrl = 1.8 V in the slow corner. Smaller switches (6u and 2.5u, 139 fC) lose 10% of the up current at vctrl = 1.8 V in the slow corner, because the supply is 2.375 V there.

The dn switches were later widened to 8u to balance the channel charge of the two pairs (see Charge pump: static phase offset). The low pump gain once seen for the short pulses in lock (about 0.7 of the current) came mostly from the idle-side switches, which did not turn off within a 0.45 ns pulse, and not from the switch source nodes. With both switches of each pair now driven from the fast shifter edge, the charge per picosecond of phase error near lock is 0.19 to 0.56 fC/ps over the corners, above the 150 uA of the pump, and the loop model must take it from the transient bench.
