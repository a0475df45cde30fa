# Pump bench: time step

The pump bench runs its staircases with a fixed step, because adaptive steps near lock moved the charge of a cycle by up to 5 fC. Its processor time was 4.5 to 5.3 minutes a corner with a 10 ps step, almost all of it in the three staircases. The step is now 20 ps, which halves that time and moves no row by more than a small part of its window.

`signoff sim signoff/mekringphase.toml pump --corner C`, schematic, cell of commit dd12cf9 (attempt 7 of the pump attempts), figures with a 10 ps step (commit fabd44d) and with a 20 ps step (export of commit dd12cf9 with the step changed):

| corner | step | pump_gain | pump_gain_lock | pump_mismatch | pump_offset | offsets at 0.6, 1.2 and 1.8 V | processor time |
|---|---|---|---|---|---|---|---|
| tt | 10 ps | 0.764 | 0.802 | 0.349% | 105.6 ps | 105.6, 91.1, 81.5 ps | 4.58 min |
| tt | 20 ps | 0.765 | 0.806 | 0.349% | 103.9 ps | 103.9, 90.3, 80.9 ps | 2.49 min |
| slow | 10 ps | 0.414 | 0.105 | 0.244% | 398.5 ps | 109.8, 71.7, -398.5 ps | 4.50 min |
| slow | 20 ps | 0.413 | 0.101 | 0.244% | 399.6 ps | 109.3, 71.5, -399.6 ps | 2.40 min |
| fast | 10 ps | 0.801 | 1.292 | 0.434% | 99.7 ps | 99.7, 91.5, 86.2 ps | 5.25 min |
| fast | 20 ps | 0.802 | 1.285 | 0.434% | 97.6 ps | 97.6, 91.2, 86.0 ps | 3.25 min |

Every gain at every level moved by at most 0.008 and every offset by at most 2.1 ps, which is a fifth of the offset row's 10 ps. The match sweep is a DC sweep and does not depend on the step. At fast the staircases still took 47, 56 and 57 s with the 20 ps step, and the match sweep needed its third solver set.
