# ilfd: operating point fails at the fast corner

At the fast corner with vddr at 1.075 V the operating point of the block did not converge. Gmin and source stepping failed with a singular matrix, and the transient operating point that followed did not finish in five minutes. The likely cause is the drain of every trim switch whose bit is off, which connects only to its capacitor and to an off NMOS whose leakage at -40 C is too small to define it. The benches add `.option rshunt=1e12` (1 pA per volt on every node), after which the operating point converges at once and the free-running frequency at typical code 8 is unchanged (594.0 MHz).
