# Noise budget: integrated jitter at the phases

The noise bench (`benches/noise.py`, sign-off bench `noise`) estimates the integrated jitter at the phases at 600 MHz, typical corner, from 10 kHz to 15 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate from simulated sensitivities and device noise. No transient of the bench carries noise, and its edge timing is never read as random jitter.

## Method

The bench runs its own block decks at the corner and shares nothing with another bench.

| step | deck | result |
|---|---|---|
| lock point | vco and bias, bands 20 and 31 at vpre, then the picked band at vpre -0.25 V and +0.25 V | band, vctrl for 1.2 GHz, oscillator gain |
| oscillator sensitivity | vco and bias at that band and vctrl, 21 kicks of 1 fC, each stage kicked on both outputs at once, once with opposite charges and once with equal ones | phase per unit charge of each stage for difference and sum currents |
| oscillator noise | the same cells with the six ring nodes held at eight bias points of the cycle before the first kick, and the bias line (ivco) held | short-circuit noise of each stage's sum and difference current, and of the bias line |
| bias line pushing | vco and bias with 2 uA added to ivco | frequency change per unit bias current |
| ring sensitivity | ilfd and bias, injected through 600 Ohm from a sine at the oscillator's measured output swing, 21 kicks of 2 fC on nodes 1 to 3 in turn | edge delay at each kick and the time constant of its return |
| ring noise | the same cells with nodes 1 to 3 and the injection held at eight bias points | short-circuit noise of each ring node |
| pump and filter | charge_pump, loop_filter, vco and bias at the lock vctrl | pump current with up or dn held, admittance at vctrl, noise of the idle pump, of the pump with both currents on, and of the filter |

The kick delays of the oscillator are fitted over the rising and falling zero crossings of its output, with a common period, and edges within 1.5 periods after a kick are left out. The ring's delays die away in lock, so each delay is measured against a line through the edges just before the kick and just before the next one, and all kicks share one fitted return time. Its inverse is the pole of the ring's phase tracking in L(s).

Each source's noise current is weighted by its sensitivity at its bias point. The part of a density above its value at 300 MHz is slow against the cycle: the nodes' cycle means add with their signs, taken as one source common to every node. The white part adds in power. The bias line enters through its frequency pushing instead, because its sensitivities at the ring nodes are large, of both signs over the cycle, and .noise gives their noise without a sign. The `.noise` runs use the default sparse solver, since KLU breaks `.noise`.

The pump's noise is the idle pump's plus the extra noise with both currents on, for an on time of 0.5 ns a cycle. The detector is not in this bench, so that on time is assumed. The reference is an assumed floor of -150 dBc/Hz at 37.5 MHz, and cml_div2 and tspc_div are given the same assumed floor at the feedback, since they are not in this bench either.

The loop is L(s) as in the model bench, with the measured pump current, oscillator gain, R1, C1 and C2 (C2 with the pump's and the oscillator's input capacitance and 20 fF of wire), N = 32, the half-period sampling delay and the ring pole. Each source reaches the phases as follows.

| source | transfer to the phases |
|---|---|
| reference, dividers | (N / 2) L / (1 + L) |
| oscillator | H / 2 / (1 + L) |
| divider ring | (1 - H) / (1 + L) |
| pump and filter current | (H / 2) Z 2 pi Kvco / s / (1 + L) |

Here H = 1 / (1 + s / (2 pi f_pole)) is the ring's phase tracking.

## Results

All figures come from one `signoff sim` of bench noise at tt in the models configuration (extracted divider ring, schematic vco, charge_pump, loop_filter and bias), on commit 01aeaee with this bench added. They are model estimates.

| source | jitter at the phases | share of the power |
|---|---|---|
| oscillator (bias line 1.29 ps of it) | 6.22 ps | 96.3% |
| pump and filter | 0.93 ps | 2.1% |
| divider ring | 0.61 ps | 0.9% |
| reference (assumed) | 0.35 ps | 0.3% |
| dividers (assumed) | 0.35 ps | 0.3% |
| total | 6.34 ps | |

| fitted figure | value |
|---|---|
| band, lock vctrl | 23, 1.170 V |
| oscillator gain | 141.0 MHz/V |
| peak sensitivity to a stage's difference charge | 0.061 to 0.068 rad/fC |
| peak sensitivity to a stage's sum charge | 0.0025 to 0.0041 rad/fC |
| oscillator ISF peak, single-ended (99 fF node, its swing) | 1.38 |
| ring peak sensitivity, nodes 1, 2, 3 | 0.0063, 0.028, 0.0077 rad/fC |
| ring return time, tracking pole | 0.82 ns, 194 MHz |
| bias line pushing | -0.574 MHz/uA |
| pump code, pump current | 10, 109.6 uA |
| R1, C1, C2 | 19.93 kOhm, 24.22 pF, 0.532 pF |
| crossover, phase margin | 1.53 MHz, 64.3 degrees |
| phase noise at 100 kHz, 1 MHz, 10 MHz | -109.7, -99.7, -115.1 dBc/Hz |

The oscillator dominates from 50 kHz up, and the pump and filter below that. The plot `doc/plots/phase_noise.png` shows each source (made by `tools/noise_plot.py` from the run's `phase_noise.csv`). The bench took 296 s of processor time in that run, against 5 minutes, on a machine shared with other simulations.

Earlier forms of the bench, run outside sign-off on the same cells, show how much the method moves the figure:

| form | oscillator | total |
|---|---|---|
| single kicks on the p nodes, the n nodes taken half a cycle later | 9.3 to 10.3 ps | 9.4 to 10.4 ps |
| sum and difference kicks, 24 a mode, bias line inside the node noise | 9.05 ps | 9.13 ps |
| as above with the bias line taken by its pushing | 6.76 ps | 6.87 ps |
| the same with 21 kicks a mode (this bench) | 6.22 ps | 6.34 ps |

Single kicks leave the small common-mode sensitivity as the difference of two interpolated curves. The bias line's noise made up most of the node noise at low offsets, yet through its pushing it gives -109 dBc/Hz at 1 MHz (free-running, referred to 600 MHz), about 17 dB below the whole free-running oscillator of the first form (-92 dBc/Hz). The node sensitivities lose its sign over the cycle, so the line is taken by its pushing.
