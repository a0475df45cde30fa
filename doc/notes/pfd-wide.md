# Phase detector: wide output

The calibration closes the loop at pump code 1 and takes the table's code only once the first long pulses are over, and it calls lock lost after 16 successive wide cycles (the architecture, Calibration and control). The detector therefore reports whether up or dn stayed high longer than about 1 ns in the last reference period.

## Design

Each input edge is delayed by an rppd resistor (0.5u by 43u, about 23 kOhm) and a 50 fF cap_cmim between two inverters (`pfd_delay`). The delayed ref clocks a static master-slave flip-flop (`pfd_sample`) whose data input is the up flip-flop's output, and the delayed fb samples dn in the same way. Each sample is held until the next delayed edge of its own input, so for a whole period. wide is the OR of the two samples and is held low while en is low.

| port | direction | meaning |
|---|---|---|
| wide | output, vdd domain | high for the reference period after a sample found up or dn still high, low while en is low |

up rises about 0.1 ns after ref and falls one reset pulse after fb, so wide is set once the phase offset exceeds the delay less the reset pulse and the clock-to-output delay. The delay and the threshold move with the rppd and cap_cmim corners and with vdd. The dn sample changes one delay after fb, which is asynchronous to ref, so pll_ctrl must take wide through its own synchroniser before it counts cycles.

## Results

| corner | delay (ns) | reset pulse (ps) | threshold, ref leading (ns) | threshold, fb leading (ns) |
|---|---|---|---|---|
| tt | 1.02 | 455 | 0.45 | 0.45 |
| slow | 1.29 | 638 | 0.46 | 0.47 |
| fast | 0.79 | 335 | 0.38 | 0.39 |
| slowcold | 1.39 | 572 | 0.64 | 0.64 |
| fasthot | 0.82 | 447 | 0.27 | 0.28 |

The figures are from the schematic (benches/pfd_wide.sp through tools/deck.tcl, one run at each corner). The delay is from ref to the delayed clock, both at 0.6 V, and the reset pulse is the width of up at zero offset.

The threshold is found by bisection over 0 to 2 ns in eight steps (8 ps resolution). With zero offset wide stays low at every corner, and the reset pulse stays well above the 150 ps that the dead zone needs. The detector draws 0.034 mW at tt, 0.030 mW at slow and 0.038 mW at fast near lock, including the wide path (benches/pump_offset.sp).
