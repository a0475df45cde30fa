# Phase detector: state at the start of a transient

The operating point that ngspice finds for the detector with both clocks low can have both flip-flops half set (up and dn near 1.1 V). With en held high from time zero, the first edges can then leave the detector in the state one cycle away, so a reference that lags by 1 ns gives an up pulse of almost a full period instead of a 1 ns dn pulse, and vctrl runs to the rail. This is the normal 2 pi ambiguity of a tri-state detector, not a fault of the reset path.

Every testbench must therefore hold en low until shortly before the first clock edge (0.3 ns in the pump benches), which clears both flip-flops through the reset driver. In the chip the sequencer holds en low until the loop is closed, so the detector always starts from the idle state.
