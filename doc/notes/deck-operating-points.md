# Operating points of the transistor decks

Every deck that the loop, model, spur and drift benches run through `pll::simulate` finds its operating point in one of two ways.

A deck whose circuit has no stored operating point runs on the solver sets of `pll::solvers`. The first set now carries `noopiter` in place of `itl1=500`, so that dynamic gmin stepping starts at once. From the bias cell's nodesets alone, Newton's direct run converged on none of these decks but one: in the whole CI run of commit c540cf8 every deck log of the loop, spur and drift benches shows gmin stepping, after 500 direct iterations at most. The exception is the model bench's bias start deck at tt, whose direct run converged in 45 iterations and which now takes 190 iterations of gmin stepping (its figure is unchanged). Dynamic gmin stepping sets every node voltage and every state to zero before its first step, so it takes the same path whatever the direct run ended at. The later sets keep `itl1=500`, and the spur bench's own sets take the same change.

A deck whose circuit already has a stored operating point starts from it. Every node that no source of the deck holds and no `.ic` presets gets a `.nodeset` at its stored voltage, in place of the bias cell's nodesets, and the deck runs Newton's direct iteration alone with `itl1=50`. Gmin stepping, source stepping and the transient operating point are turned off (`optran 1 0 0 0 0 0` at the top of the control block), so that a start that does not converge fails within those 50 iterations. The deck then runs again on the solver sets, from the bias nodesets as before, and its circuit takes no stored point for the rest of the bench run.

## Stored points

A deck that goes through on the solver sets stores its own operating point. Its last transient pauses after the first time step (`stop after 2`), writes every node voltage with `wrnodev` and resumes. The first step is a tenth of the transient's step or less (0.05 ps on the loop's trim decks), so the voltages are those of the operating point but for that step of the kick and the sources. A deck with another analysis after its last transient, or whose first step would exceed 10 ps, stores nothing.

The point is kept under the deck's circuit, which is the deck without its title, its control block, its nodesets and its `.ic` lines, with every independent source reduced to its name and nodes. Decks that differ only in codes, source levels and analyses therefore share a point, and a deck whose element lines differ in any other way (a load, a header of another corner or temperature) does not. The circuit text is stored beside the point and compared in full, so two circuits of one checksum never share a point.

Points live in the folder `points/` of the bench's spice folder, which `spice::init` empties, so none outlives its bench run. The model bench's lanes share the bench's folder and so its points. Each part of the loop bench has a folder of its own, so the trim search is one family, and the chain's three runs, which run side by side, each start on the solver sets.

A deck that sets `noopiter` itself is left on the solver sets and stores nothing. This keeps the ring benches (`benches/lib/ring.tcl`, which adds `.options noopiter klu` in `ring::transient`) as they were. The drift decks dropped their own `noopiter` line, and the drift bench adds `noopiter` to every solver set instead, so that its decks take the same path as before when they start on the sets.

## One operating point

Latches and self-biased stages can have more than one DC solution, and Newton from a point of another code could settle on another one. The operating points reached from a stored point were compared with those that gmin stepping reaches from the bias nodesets, node by node, on the CI run's own decks with `op` and `print all` in place of their transients (run by hand with ngspice on the CI run's corner files). The stored point was that of another code of the same circuit.

| deck | corner | point from | direct iterations | gmin stepping iterations | largest difference, node voltage | largest difference, HBT thermal node |
|---|---|---|---|---|---|---|
| loop trim, code 3 | tt | code 7 | 10 | 889 | 1.7 uV | 0.33 mK |
| loop trim, code 31 | fast | code 0 | 14 | 884 | 2.2 uV | 0.38 mK |
| loop band, code 31 | fast | code 0 | 24 | 199 | 9.2 uV | 1.3 mK |
| loop chain, sel high (direct run) | tt | sel low, vctrl 1.061 V | 37 | 803 | 58 nV | 13 uK |
| loop chain, upper vctrl | fast | lower vctrl | 16 | 933 | 0.19 uV | 0.22 mK |

Every difference is within ngspice's convergence tolerance (reltol 1e-3, vntol 1 uV), and the counter, cml_div2 and the ring hold the same state in both. A second DC solution would differ by a large fraction of a volt at its latch nodes.

At slow (125 C) Newton's direct iteration did not converge within 50 or 400 iterations from any stored point, nor from a deck's own operating point written at 10 digits, with KLU or the default solver. Every node stays at its nodeset, so some device keeps reporting non-convergence while the nodes are held. At slow, and at 125 C on the drift bench, each family therefore spends one failed start of 101 iterations and then runs on the solver sets as before.

## Results

Figures before are those of the whole CI run of commit c540cf8 unless a run before is named. Runs after are `signoff sim signoff/mekringphase.toml BENCH --corner C` of this change on this machine. Operating-point iterations are ngspice's "Total iterations" less "Transient iterations", summed over every deck log of the run (a deck run twice counts once, as its log is overwritten). Operating-point seconds are "Total analysis time" less the transient and ac times.

| bench, corner | op iterations before | after | op seconds before | after | figures |
|---|---|---|---|---|---|
| loop, tt | 25401 | 10650 | 116.1 | 35.1 | 24 equal, 3 moved (below) |
| model, tt (run before: commit c540cf8 with `rusage all` added, this machine) | 23263 | 6133 | 57.8 | 13.1 | all 178 equal |
| spur, tt (run before: commit c540cf8, beside the run after) | 6448 | 601 | 7.6 | 1.5 | 33 equal, kvco_mhz_per_v 140.0 to 139.99 |
| spur, slow | 3800 | 3723 | 4.8 | 3.5 | all equal |
| spur, fast | 7240 | 629 | 11.4 | 1.4 | 33 equal, walk_lead_ripple_h1_uv 4940.217 to 4940.216 |
| drift (run before: commit c540cf8, beside the run after) | 13838 | 8644 | 21.9 | 16.7 | all equal |

On the loop bench at tt the band decks take 21 iterations in place of 686, the trim decks 10 in place of 1390, the oscillator deck 740 in place of 2260, the chain decks 803 and 980 in place of 1304 and 1481, and run T 956 in place of 1457. Run S and the fitted run (`loopmodel::run`, not through `pll::simulate`) keep theirs, 1222 to 1248 a deck. On the model bench the ring decks take 16 in place of 718 (the first one 217), the chain's direct run 37 in place of 1303, and the picked oscillator bands 243 for nine transients in place of 6201.

The figures that moved follow from the measured frequencies of decks that started from a stored point. The free ring at the loop's trim code moved from 596.1382355 to 596.1384420 MHz (0.35 ppm) at tt, and with it the ring's relative locking range from 0.275330527 to 0.275330420, while the divider delay stayed within 0.3 fs. Run S and the fitted run take these as parameters and move by their own sensitivity: settle_error_ps 43.48 to 43.51, settle_last_error_ps 27.07 to 26.94 and step_error_pct 51.97 to 52.15 (the agreement row misses either way). On the spur bench the oscillator at 1.261 V moved by 0.38 ppm, which moves the oscillator gain from 139.9987 to 139.9937 MHz/V across the rounding of its second decimal. The runs measure frequency in a window that starts a few nanoseconds after the kick, and a start that differs within the convergence tolerance moves that window's phase. This is of the same size as the differences between two cold starts that take different solver paths, and is not a loss of accuracy. The walk deck at fast, which stores a point and so pauses after its first step, moved one ripple figure in its seventh digit.

| bench, corner | processor time before | after |
|---|---|---|
| loop, tt | 1050 s (note on the loop bench's wall time, other load) | 1145 s |
| model, tt | 441 s | 330 s |
| spur, tt | 168 s | 159 s |
| spur, slow | not run | 136 s |
| spur, fast | not run | 181 s |
| drift | 260 s | 260 s |

Processor time is user and system time under `/usr/bin/time`. The model runs before and after ran alone, one after the other, with other helpers' ngspice processes on the machine (load 2 to 3). A first model run after, at another moment, took 526 s with the same iteration counts, and its transients took up to a third longer, so a single pair of runs resolves about 20%. The spur and drift runs before and after ran side by side. The loop run after ran with the chain's direct run moved after its lock runs (a patch to a copy, to keep to two ngspice processes), while other jobs loaded the machine: run T alone took 603 s of analysis against 519 s in the CI run, with fewer iterations. The loop's processor time is therefore not measured by this pair, and the operating-point seconds above are the figure to go by. On the drift bench most operating points were already gmin stepping alone, and at 125 C every family fails its first start (about 1 s of reading the deck and 101 iterations each).

## Open

The loop bench was run at tt only, and the model bench at tt only. The loop and model benches at slow and fast, and the spur bench before at slow and fast, were not run.

Run S and the fitted run of the loop bench (`loopmodel::run`) take about 1250 operating-point iterations a deck at tt and slow and up to 20000 at fast, where gmin and source stepping fail and the transient operating point finishes. Their decks hold XSPICE elements, whose operating point calls the analog one repeatedly, so `noopiter` there would redo gmin stepping at every call, and a stored point has not been tried.

The chain's three runs in the loop bench start side by side, each on the solver sets. Starting the lock runs after the direct run's operating point would save about 2000 iterations a corner and cost about 10 s of wall time.

The ring decks (`ring::transient`) take this up by dropping `noopiter` from their `.options noopiter klu` line, since the first solver set now carries it. Their decks in parallel processes share the bench's spice folder, so a batch after the first starts from the first batch's points.

The noise bench (`benches/noise.py`) runs its own decks with `itl1=500` and does not use `pll::simulate`. Its ring_noise decks take 2934 to 3474 operating-point iterations for three analyses, about 2000 of them in failed direct runs.
