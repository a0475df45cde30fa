# loop: operating point of the whole transistor deck

The first closed-loop deck with every block as transistors did not reach an operating point at the typical corner. Gmin stepping and source stepping failed, the transient operating point stopped with "timestep too small", and the HBT self-heating model reported a NaN temperature on the way. With the clock held high by cml_div2's converter, the first node of every TSPC stage has no DC path, and the off trim switches of the divider ring leave their drains floating in the same way.

The loop decks now set `.options rshunt=1e8`, 100 MOhm from every node to ground. At the fast corner (-40 C) 1 GOhm was not enough, and the operating point stalled on the bias core's HBT at some band codes. With 100 MOhm and gmin raised from 1e-12 to 1e-10 S the operating point converges at every code tried at all three corners. 100 MOhm draws about 10 nA at 1 V, which moves no block current by more than 0.1% and the loop's phase offset by about 2 ps. The oscillator ring is exactly symmetric and does not start from its balanced operating point in a noiseless transient, so every loop deck pulls 0.5 mA from outp for 100 ps at the start, as the vco bench does.

That was still not enough at the fast corner for every band code: the bias core's unit HBT stopped the operating point at some codes and not at others. The loop bench now solves the bias cell alone first, with stand-ins for its loads, and passes its inner node voltages to the whole deck as nodesets. The operating point of the whole deck then converges at every code tried.
