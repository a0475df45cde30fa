# model: block decks that found no operating point at slow and fast

The model bench gave no figures at slow or fast. Three separate causes were found in the decks' logs, and each was reproduced on its own deck before the bench was changed. None of them lies in a block.

## Causes

The compliance and small-signal deck held four copies of the charge pump, each with its own bias cell, next to the bias cell of the oscillator. At fast its first operating point (for the ac analysis) failed: gmin stepping and source stepping ended in singular matrices at the pumps' switch and buffer nodes and at the oscillator's emitter nodes. At slow the ac operating point converged, but the ramp that followed disabled the oscillator, and that operating point failed in the same way. An operating point of the same deck alone converged with the oscillator enabled and failed with it disabled.

The pump walk stalled at slow with the first two solver sets. Its operating point with the pump in preset failed, while the same deck with preset low converged. The preset buffer is a feedback amplifier that holds vctrl at vpre, and from vctrl at 0 V Newton's method did not find its loop.

The ring deck stalled at fast at the end of one trim code's run, with a last step of 1.25e-23 s and the bias cell's start-up HBT named. That run's stop time, 14.675 ns, was not a whole number of 10 ps steps. The same run stopped at 14.68 ns completed.

## Fix

The ac and the ramp are now two decks with one bias cell each, as in the whole loop. The ac deck holds the filter, one pump and the oscillator, and puts the pump into preset for a second ac analysis. The ramp deck holds one pump, without the oscillator, and ramps vctrl once with up held and once with dn held. The walk deck sets a nodeset of vpre on vctrl. Every stop time is rounded up to a whole number of steps, of the 10 ps fallback step too. A deck that still stalls is tried again with the loop bench's solver sets and then at its fallback step. The fallback step replaces the step of a deck's first transient only, so it cannot rescue the ring, whose later trim codes are separate transients in the same deck. The ring therefore stays at 10 ps, since at 16 ps it stalled at tt with every solver set.

## Results

| corner | deck | before | after |
|---|---|---|---|
| slow | compliance ramp | operating point failed with every solver set | first solver set |
| fast | ac | operating point failed with the first solver sets until the bench timed out | first solver set |
| slow | walk | fifth attempt (third solver set) | first solver set |
| fast | ring, trim code 6 | stalled at 14.675 ns with the first two solver sets | first solver set |

The runs after the fix are the model bench's schematic runs at slow and fast outside sign-off, from the commit that brought the fix (8a33178). The runs before are the bench's earlier runs at the same corners. The ring's code 6 was also run alone from the earlier deck, and stalled at 14.675 ns and completed at 14.68 ns.
