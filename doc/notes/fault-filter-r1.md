# fault: loop filter R1 at half its length

The model fault draws both halves of the loop filter's R1 at half their length, about 10 kOhm in place of 20 kOhm (`tests/faults/filter_r1_half.patch`). It was first aimed at the bandwidth row. The whole CI run of commit 3185c4d refused that: the bandwidth row already misses at fast without the fault (1.496 MHz against 1.5, pending), so a fault aimed at it can catch nothing.

Halving R1 also moves the filter's zero up toward the lower crossover, so the phase margin falls. The model bench on a patched copy at tt (`signoff sim signoff/mekringphase.toml model --corner tt`, schematic blocks, model fitted to them) gave 0.979 to 0.992 MHz of bandwidth and 49.0 to 49.4 degrees of phase margin at the three ratios, against 1.545 to 1.571 MHz and 64.1 to 64.3 degrees without the fault. The fault now names the phase margin row, which is met at every corner without it (62.05 to 65.27 degrees in the same CI run).

The fault reran the whole model bench at all three corners, about 8 minutes each, so the model bench ran six times in every CI run. It now names an own row, phase_margin_typical, with the same limit at the typical corner alone, where the patched copy gives 49.0 to 49.4 degrees. The model bench then runs again only once. The band fault is aimed the same way, at an own row for the slow corner (osc_overlap_slow), because the bands overlap least there and the fault gives -9.0 % there (band fault step of the CI run of commit e2144a2).
