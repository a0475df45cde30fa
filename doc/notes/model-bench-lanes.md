# model: decks side by side

The model bench (`benches/model.tcl`) runs its block decks in child tclsh processes, at most two at once. Each child runs one deck through the loop bench's `pll::simulate`, so the solver sets, the retries and the fallback step are those the bench used before. Every trim code of the ring and every run of the chain is a deck of its own. The bias operating point still runs first in the bench's own process, since every other deck takes its nodesets.

| stage | decks, in the order they start | needs |
|---|---|---|
| 1 | vco_coarse, then vco_picked1 (and vco_picked2 where a pick moves again) ahead of the rest; ring_31, ring_24, ring_18, ring_12, ring_06, ring_00; bias_ok | bias operating point |
| 2 | chain_low, chain_high, walk, chain_direct, ramp, ac | the picks and all six trim codes |
| 3 | walk, ramp and ac again, only where the fitted band at ratio 2 takes another pump code | the chain's load factor |
| 4 | closing_late, closing_early, cold_0, cold_2, cold_1 | every fitted parameter |

The walk, the ramp and the ac need the pump code at ratio 2, which the sequential bench took from the band picked after the chain's load factor. They now start beside the chain with the code of the band picked before it, and stage 3 runs them again if the two codes differ, so no figure depends on that guess. In the runs below the codes were the same at every corner, so stage 3 did not run.

A failed deck or a failed reading of its waves stops every later start. The decks still running are waited for, and the bench then fails with the first failure's message (for example `model: divider ring: spice: ring_31: ...`). A failed cold start still prints its message and leaves every cold_lock_us unprinted, as before. `tests/test_model_lanes.tcl` runs the bench on empty cells with a stand-in ngspice and checks both failures, the order of the trim codes and that no more than two decks run at once.

With one run a deck, the fallback step of `pll::simulate` now reaches every trim code and every chain run, where it reached only the first transient of a deck before. The ring and the chain already run at the 10 ps fallback step, so this changes nothing at present.

## Results

Every printed figure is the same as in the whole CI run of commit ae3fae0, digit for digit, at tt, slow and fast: every fit_ parameter, the band, trim and pump codes at each ratio, bandwidth_mhz, phase_margin_deg, pump_gain and every cold_lock_us, closing_early and closing_late included. Only block_minutes and bench_minutes differ.

| corner | band, trim, pump at 24, 28, 32 | bandwidth_mhz | phase_margin_deg | pump_gain | cold_lock_us |
|---|---|---|---|---|---|
| tt | 12, 13, 13; 18, 9, 13; 23, 5, 13 | 1.9373, 1.9707, 1.9455 | 62.868, 62.862, 63.061 | 0.8262 | 30.094 at every start |
| slow | 20, 10, 15; 25, 6, 15; 29, 2, 15 | 1.8075, 1.8309, 1.8143 | 64.284, 64.249, 64.389 | 0.7561 | 30.307 at every start |
| fast | 1, 22, 10; 9, 16, 10; 15, 11, 9 | 1.8049, 1.8033, 1.6494 | 61.781, 61.926, 62.153 | 0.8627 | 29.961 at every start |

| corner | wall before | wall after | processor before | processor after |
|---|---|---|---|---|
| tt | 7.89 min | 3.84 min | 7.91 core-min | 7.49 core-min |
| slow | 6.78 min | 3.86 min | 6.79 core-min | 7.51 core-min |
| fast | 8.35 min | 4.66 min | 8.36 core-min | 9.09 core-min |

The times are `/usr/bin/time` of `signoff sim signoff/mekringphase.toml model --corner C` on this machine, user and system time of the bench and its children. The runs before are the bench of commit c339ddc, whose bench, libraries and blocks are those of ae3fae0, tt alone and slow beside fast, one ngspice process each. The runs after are the bench of this change, alone, with its two lanes.

The split adds about 8 s of processor time a corner, since every further ngspice process reads the kit and the netlist again (1.0 s for a ring deck, 1.6 s for a chain deck, measured on decks without an analysis). Every run of the old decks already found its own operating point, so that part is unchanged. The rest of the differences in the table (7% less at tt, 10% and 9% more at slow and fast) follow the load that other work put on this machine, and no deck changed.

With the filter fault (the patch applied to a copy of the tree, bench of this change, signoff sim at tt) the figures equal those of the CI run's fault step, phase_margin_typical misses at 52.301 deg, and the bench takes 3.70 minutes of wall time and 7.21 core-minutes, against 8.13 minutes in that step.

At fast the bench stays above 4 minutes. Its decks hold 473 s of ngspice time before the cold starts and about 70 s in them, and two lanes cannot run that in less than about 273 s. The block part ended 1 s after that bound, at every corner within a few seconds of it.

## Windows

No run was shortened, because the waves show none that is longer than its measurement needs. The waves are those of the runs after this change, whose figures equal those before.

| deck | window | tt | slow | fast |
|---|---|---|---|---|
| chain_low | 18 to 40 ns | the delay from the oscillator's edge to ph0's is 4 ps off its end value at 19 ns and within 0.5 ps from 29 ns | 18 ps off at 19 ns, still falling by 2 ps from 35 to 40 ns | 2 ps off at 19 ns, within 0.6 ps from 20 ns |
| ring_00 | 11 to 16.8 ns | period grows from 1.28 to 1.40 ns | starts at 10.8 ns, two periods in the window (640 and 656 MHz) | 940 to 880 to 917 MHz |
| ring_31 | 11 to 22.7 ns | 311 to 298 MHz | 239 to 255 MHz | 385 to 375 to 388 MHz |
| chain_direct | 5 to 15.5 ns | the one fb edge that the counter's delay needs comes at 13.5 ns | 14.0 ns | 13.3 ns |

A shorter lock run would move the mean delay, and the ring pole follows it by some 4% a picosecond (the note on the block fits).

## Open

The ring's free-running frequency is not settled within its window at any corner (table above), so the trim codes rest on a frequency that is still moving. A longer window costs processor time, and has not been tried.

The closing runs repeat a run of the cold start. `loopmodel::closing` starts with a cold start at ratio 0 (closing_free), whose deck is the same as cold_0's, and it runs once for each side. Taking that run from cold_0 would save about 20 s of processor time and 10 s of wall time a corner, but needs a change in `benches/lib/loopmodel.tcl`, which the loop bench shares.

The decks spend a large part of each operating point in Newton's method before it gives up. The first solver set of `pll::solvers` allows 500 iterations (itl1=500), and every operating point below then ends in dynamic gmin stepping. With itl1=50 the operating points agree with those at 500 in every printed digit.

| deck at tt | operating point, itl1=500 | itl1=50 | operating points a bench run |
|---|---|---|---|
| chain_low | 9.2 s | 5.6 s | 3 (the chain decks) |
| ring_00 | 4.1 s | 2.3 s | 6 (the trim codes) |
| vco_coarse | 1.3 s | 0.7 s | 15 (the oscillator runs) |
| walk | 3.7 s | 3.3 s | 1 |

The times include reading the deck. Together that is about 30 s of processor time a corner. The solver sets are the loop bench's, so this too needs a library change.

## Lane test order

In the whole CI run of commit 793d6a9 the lane test failed on a clean clone. It expected the oscillator deck to start before the first trim code, but the two start together and ngspice's stand-in logged ring_31 3 ms first. The test now accepts either order of those two starts. It still requires the trim codes to start longest first, and the second trim code to start while the oscillator deck runs. The bench was not changed (commit c540cf8).
