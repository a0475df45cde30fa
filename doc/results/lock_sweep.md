# Divider ring locking range against injection amplitude

The divider ring is locked to a differential sine at twice its rate, at five amplitudes from well below to above the oscillator's own swing. At each amplitude, the lower and upper edges of lock are found at trim code 6, the code that pll_ctrl's search picked for 600 MHz at the typical corner in the whole CI run of commit 8e0f807. Every figure here is from the schematic (`ip/ilfd.spice`, which has had no estimated wire loads since the ring was drawn), at the typical corner (tt, 1.2 / 2.5 V, 27 C). The extracted netlist of the drawn ring is made by the sign-off tool inside its own run, so this sweep, which runs outside sign-off, cannot take it.

`make lock_sweep` runs the sweep (`benches/lock_sweep.tcl`) in `build/lock_sweep`. It is not part of CI. `LOCK_SWEEP_CORES` sets how many ngspice processes run at once (1 by default).

## Testbench

The deck is that of the ring benches without the oscillator. The ring comes first, then the bias cell, which sets vinj and vddr with the ring's own current. cml_div2 takes fbp and fbn with sel low, and a diode-connected npn13G2 stands for the oscillator's bias input. Every phase drives an sg13g2_buf_4 input and 50 fF.

The injection comes from a generator through 300 Ohm on each side, at the oscillator's common level. The oscillator was measured in the same make run, injecting the ring at band 23 and vctrl 1.2 V:

| oscillator, typical | value |
|---|---|
| frequency | 1.1999 GHz |
| amplitude, outp / outn | 0.291 / 0.290 V |
| common level, outp / outn | 2.2175 / 2.2172 V |

The generator is a piecewise-linear sine of 16 points a cycle whose frequency steps from level to level without a phase jump. Its fundamental is 1.3 % below the nominal amplitude, and the tables give the nominal amplitude.

With nothing injected, the ring runs at 693.4 MHz, 15.6 % above 600 MHz. Code 6 was picked for 600 MHz on the extracted ring, whose wiring adds 17.6 to 20.0 fF to the ring nodes (datasheet, section Area). On the schematic the locking range is therefore centred near 693 MHz and not near 600 MHz.

## Method

Each sweep starts at twice the free-running rate for 14 ns and steps the injected rate outward on one side, holding each level for 8 ns. A level is judged over its last four ring cycles with ring::lock_state. The ring core must run at half the injected rate within 3 %, and its phase against half the injection must spread less than 0.05 ring cycles. The core is node 1, sliced at its mean over the window with a hysteresis of a fifth of its swing. Strong injection pulls node 1 back to about its mean once in every injected cycle. At the mean alone, that step counts as an extra edge, and the ring is judged unlocked while it still divides by two (0.45 V, 523.9 MHz, at commit 46d30d8).

The edge is the last level of the locked run that starts at the free-running rate, and the first level after it that fails is also given. The levels of each side are scaled from the edge found at the amplitude below. A side is swept again, beyond its last level or below its first, while its edge is not bracketed. A bracket wider than 2.5 % of the free-running rate is swept once more, from just inside the locked run. The resolution of an edge is the gap between the two columns of each side.

## Results

Run: `make lock_sweep` at commit 7e0db80, in a clone of the project, two ngspice processes at once. Schematic, typical corner, trim code 6.

| amplitude, each side | lower edge | first unlocked below | upper edge | first unlocked above | lower edge, vs 600 MHz | upper edge, vs 600 MHz |
|---|---|---|---|---|---|---|
| 0.05 V | 647.6 MHz | 639.3 MHz | 739.2 MHz | 747.5 MHz | +7.94 % | +23.20 % |
| 0.10 V | 620.2 MHz | 606.5 MHz | 794.1 MHz | 798.7 MHz | +3.36 % | +32.35 % |
| 0.20 V | 565.3 MHz | 559.8 MHz | 869.6 MHz | 877.2 MHz | -5.79 % | +44.93 % |
| 0.30 V | 482.0 MHz, path-dependent (under Failures) | 443.5 MHz in the first sweep, 482.0 MHz in the second | 891.7 MHz | 904.8 MHz | -19.67 % | +48.61 % |
| 0.45 V | 487.3 MHz | 471.4 MHz | 901.6 MHz | 916.4 MHz | -18.79 % | +50.26 % |

The range grows almost in proportion to the amplitude up to 0.2 V (a half-range of 6.6 %, 10.6 % and 18.5 % of the free-running rate on the narrower, lower side). It stops growing near the oscillator's own swing of 0.29 V. At 0.3 V and 0.45 V, from a few percent below the lower edge, node 1 follows the injected rate itself (a ratio of 0.97 to 1.10) instead of slipping at half the rate. Above the upper edge, from 0.2 V on, the core divides by three between 976 and 1169 MHz. On this schematic, 600 MHz lies inside the range from 0.2 V on, since the free-running rate is 693.4 MHz.

Near the edges the spread of a level is often close to its 0.05-cycle limit, because 8 ns leaves little time for the phase to settle after a step. The same rate can therefore pass in one sweep and fail in another (0.3 V, lower side, under Failures).

## Failures

| run | case | result |
|---|---|---|
| commit 7e0db80 | 0.30 V, lower side | Locked at 482.0 MHz after steps from 578.1 through 539.6 and 510.8 MHz (spread 0.022). Unlocked at 482.0 MHz after a single step from 524.3 MHz (spread 0.21) in the second sweep. The sweep prints it as unlocked inside the locked run, and the edge is path-dependent near 482 MHz. |
| commit 46d30d8 | 0.05 V, lower side | Printed as open at 649.9 MHz. The third sweep again covered levels that had already passed, and lost the unlocked level at 647.6 MHz. Corrected in commit 58d389c, where each side keeps its bracket over its sweeps. |
| commit 46d30d8 | 0.45 V, lower side | No lock found below the free-running rate, because node 1 was sliced at its mean without hysteresis. Corrected in commit 19a1e03. |

No run failed to converge. Every deck ran at the first solver set and the 12.5 ps step.

Node 1 sliced at its mean without hysteresis, and ph0 sliced at mid-supply, are printed beside every level in `build/lock_sweep/lock_sweep.log`. At 0.3 V and 0.45 V, node 1 at its mean fails at levels between 482 and 524 MHz where the core with hysteresis locks. ph0 is still at half the injected rate at some levels below the core's lower edge, down to 453 MHz at 0.3 V and 456 MHz at 0.45 V. Which of the three is the right judge under injection above the oscillator's swing has not been settled.

## Processor time

| run | ngspice runs | processor time | wall time |
|---|---|---|---|
| commit 7e0db80 | 17 sweeps, the oscillator and the free-running ring | 14.6 min | 8.5 min |
| commit 46d30d8 | 15 sweeps, the oscillator and the free-running ring | 13.9 min | 8.9 min |

Both runs used two ngspice processes at once on 8 cores shared with other work, at a load average of 3.7 to 7.4.
