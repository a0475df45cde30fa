# cml_div2: starting the bench

The converter couples the slave output (about 2.35 V) through a 150 fF cap_cmim into an inverter biased by a 50 kOhm rppd at the threshold of a replica. When the bench ramped the supplies from zero in 5 ns, the coupling cap pushed the inverter input above 1.3 V and it needed about 50 ns to settle, during which the output periods drifted from 1.88 to 2.0 input periods. A real supply ramp is microseconds long, so the bench starts from the operating point instead.

The operating point of the whole bench does not converge when the counter is the load. The converter holds the counter clock high in DC, and a high clock leaves the first node of each counter stage without a DC path (an operating point of the counter alone puts those nodes between 0.43 and 0.70 V). The bench therefore solves the operating point with the counter clock held low, and starts the transient from those node voltages as initial conditions (no uic, so the kit devices' inner nodes are solved again). The committed deck uses a 15 fF stand-in for the counter clock input and needs no such step.

The npn13G2 model stopped with a time step below 1e-22 s at a few points with a 21 ps maximum step. A 10 ps maximum step avoids it.
