# ilfd: duty ramp too small above 600 MHz at slow

## Symptom

With commit 01d0c08 the free-running ring at the slow corner (trim code 0, 676.6 MHz at node 3) gave ph2 and fbp at half or a quarter of the node's rate. The trim search counts fbp with the injection at its DC bias and walks codes well above the rate it looks for, so it would have read those codes wrong.

| netlist | slow, code 0 | slow, code 1 | slow, code 2 | fast, code 0 |
|---|---|---|---|---|
| commit 01d0c08, fbp | 20 of 40 edges | not run | not run | 1039 MHz, right |
| feedback pair on the node slicer, ph2 | no lock to the node | no lock to the node | 615.3 MHz against 616.5 | not run |
| and a 54 fF ramp cap | 676.7 MHz, right | 644.9 MHz, right | 616.6 MHz, right | 1040.6 MHz, right |

Schematic, vddr 1.146 V at slow and 1.080 V at fast, injection at its DC bias, 20 rising edges after 80 ns (plain free-running decks run outside CI).

## Cause

The duty-correcting ramp shrinks as the rate rises, to about 0.12 V at 676 MHz with the 80 fF ramp cap at slow. The slicer that follows, slowest at that corner, could then no longer switch on every cycle, and the true and complement paths, the taps and the feedback pair skipped edges.

## Fix

The feedback pair is driven from the node slicer, ahead of the duty correction, so the count no longer depends on it (fbp by one inverter, fbn by a second one from fbp). The ramp cap went from 7.3 to 6 um square (80 to 54 fF), which raises the ramp by about half, and the whole chain then follows the node up to code 0 at slow. The spacing figures of the design note were rerun with this netlist.
