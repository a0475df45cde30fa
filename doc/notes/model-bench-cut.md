# model bench: a cut that was not kept

A shorter model bench was tried: four trim codes in place of six, a 20 ps ring step with a 10 ps fallback, a step for each oscillator band from its fastest rate, static logic inputs as sources in place of kit buffers, and a chain deck that switched sel inside its first run in place of a third run. It was not committed, and the bench stays as it was.

- Cause 1: the chain deck's second run set sel low with `alter vsource_sel pwl=[0 0 1 0]`, which ngspice 45 refuses ("syntax error in line segment"). The form `alter @vsource_sel[pwl] = [ 0 0 1 0 ]` is accepted, as a two-line test deck showed.
- Cause 2: with that mended, the first run's lock window of 20.5 to 26 ns held only five whole oscillator periods where the fit needs six, and the bench stopped at tt.
- Cause 3: the ring deck stalled at 20 ps at tt and ran again at 10 ps, so it saved nothing there.

Fix: the cut was dropped. The committed bench takes 4.8 to 5.5 minutes a corner in the whole CI run of commit b3a7fff (model_runtime on the pending list), against the 5 minutes aimed at.
