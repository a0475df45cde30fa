# tspc_div: state lost at slow clocks

The first counter had bare nine-transistor TSPC stages. At the typical corner it divided correctly at 100 MHz but at 20 MHz the ratios 6 and 7 gave no output and ratio 8 gave 5. The precharged node y of each stage floats while the clock is high and the output node f floats while it is low, and subthreshold leakage through the stacks discharged them within 25 ns. At 125 C the leakage is far higher, so the 100 MHz end had no margin.

Each stage now has a weak PMOS keeper on y, gated by f, and a weak inverter from q back onto f (w = 0.15 um, l = 0.5 um). The keepers are small against the 0.4 to 0.8 um stacks that drive these nodes, so the upper limit stays well above 1 GHz. A first try with l = 2 um keepers loaded y and q with about 5 fF each and cost 260 ps of clock-to-output delay and the 1.5 GHz slow-corner point.
