# Divider ring benches

Three command benches measure the divider ring. ilfd gives the locking margin at each rate after the logic's trim search, phases gives the spacing of the six phases at 600 MHz, and ring gives the trim range of the drawn ring in the analog configuration. They share `benches/lib/ring.tcl`.

## Decks

Every deck that holds the ring places the ring first and the bias cell next, then cml_div2 and a lane load on every phase (sg13g2_buf_4 input and 50 fF). cml_div2 takes fbp and fbn with sel low, and 5 fF stands for the counter's clock input. An injected run places the oscillator, enabled, between the bias cell and cml_div2, and vctrl comes from a source through 1 kOhm so that a step settles within a ring cycle. A free-running run leaves the oscillator out and keeps what its disabled state puts on the ring's nets: the 0.6 kOhm rppd loads and the output pair's collectors on outp and outn, and on ivco the switch that holds the oscillator's mirror input low. The ring bench takes the bias cell and cml_div2 from the project's schematics, because the analog configuration's netlist holds the extracted ring alone, so vinj and vddr are those of the bias cell at the corner with the ring's own current.

The kit draws each device's mismatch in the order the instances are expanded. Moving one lane buffer ahead of the ring moved a sample's free-running frequency by 1.4%, and one after it by 0.001% (its load). The ring and the bias cell therefore come first in every ring deck, so a sample has the same ring and bias cell in each of its runs. cml_div2 and the lane buffers of a free-running run draw other values than those of an injected run, because the oscillator comes before them there. The oscillator deck of the ilfd and phases benches holds the bias cell and the oscillator alone, with stand-in loads (see the note on the ring benches' run time), so in a mismatch sample its oscillator is not the one of the ring decks.

## Trim search

`benches/trim/trim_search.cpp` runs pll_ctrl under Verilator (`make trim`) from reset at one ratio code. Its fb is the ring's frequency for the code that the logic drives, divided by 2 M, from a table of measured frequencies. When the search drives a code that the table lacks, the harness stops and names it. The bench measures that code and runs the harness again from reset, which gives the same windows because the search is deterministic. A core left idle in a round measures the code that the harness would ask for next if the needed code ran at its estimated frequency. The harness ends when the search leaves its state, and prints the code, the codes visited and whether the search raised cal_error.

The free-running period is taken at the ring core (node 1, sliced at its own mean) as the mean of every whole period from 4 ns to the end of the run, at least three, and the rising edges of fbp, the tap that cml_div2 and the counter divide, are counted against those of node 1 in the same window. Where fbp misses more than one edge, the frequency is scaled to fbp's count, since that is what the logic counts, and the bench names the code. A run lasts 4 ns and five periods of the code's estimate from the codes measured so far, within 9 to 20 ns. A code without an estimate runs 13 ns, or 26 ns above code 16, and a run that holds fewer than three periods after 4 ns is run again at twice its length. fbp itself is not timed, because the slicer and duty correction ahead of it move its edges from cycle to cycle. On the extracted ring at slow and trim code 0 (layout of commit 8252056) node 1 ran at 1.556 to 1.567 ns a period from 5 ns on, while fbp's periods wandered between 1.49 and 1.64 ns with a period of about ten ring cycles, and ph0 rose only every 11 to 13 ns.

## Locking range

For each rate the ilfd bench runs two vctrl sweeps with the oscillator injecting the ring at the trim code found. Below the rate the band is the slowest that reaches the first level at 2.3 V, and above it the fastest that reaches it at 0.5 V, so each sweep has the whole vctrl range to run over. The levels lie 1.5% on the near side of the rate and 4, 8 and 12% beyond it on the far side, as far as vctrl reaches, and a sweep whose next level lies beyond its vctrl range ends at the end of that range. At slow one band covers about 10% over 0.5 to 2.3 V, so there the reach and not the ring sets the margins. Band and vctrl come from a model of the oscillator measured on the oscillator deck at codes 0 and 31 and at 0.5, 1.1 and 2.3 V, and the injected frequency at each level is measured in the sweep itself. The first level is held 14 ns and each later one six ring cycles.

A level is locked when, over its last 3.5 ring cycles, the ring core runs at half the injected rate within 3% and its phase against half the injection spreads less than 0.05 ring cycles. The margin is the distance from the rate to the last level of the locked run that starts at the first level. A sweep that is still locked at its last level prints `lock_*_open = 1`, and its margin is then the reach of the sweep, so the edge lies further out.

## Phases

The phases bench runs the trim search at ratio code 2, takes the band whose middle lies nearest 1.2 GHz and a vctrl from two runs either side of the middle on the oscillator deck, corrects both with one run of the ring deck at that vctrl, and injects the ring for 30 ns plus eight ring cycles. A band that the correction moves is planned and run again, and when the plan comes back to a band already run, the bench takes the run band whose vctrl for 1.2 GHz lies nearest the middle (see the note on the phases band choice). The gaps are taken between the rising mid-supply crossings of ph0 to ph5 and the next ph0, averaged over the last eight cycles. In one mismatch sample the gaps still moved 1.1 degrees between 20 and 44 ns, and by 30 ns they are within about half a degree of their final values.

The phase_spacing row runs ten mismatch samples at the typical corner. signoff gives each sample a header with the kit's mismatch sections and `.option seed=N`, and runs no unperturbed typical run for that row. The row phase_spacing_corners holds the same figure at slow and fast without mismatch.

## Results

Figures from `signoff sim` at each corner, with the schematic of ip/ilfd.spice at the commit named (the models configuration has no layout key for the ring yet) and the extracted ring for the ring bench. At every corner run the sweeps were still locked at their last level, so the margins are the reach of the sweeps and the edges lie further out.

| bench | corner | ilfd.spice | trim codes (450, 525, 600 MHz) | figures | wall time |
|---|---|---|---|---|---|
| ilfd | tt | 5097e60 | 17, 12, 8 | margin low 10.87, 10.41, 9.93%, high 11.69, 11.53, 11.72% | 4.3 min |
| ilfd | slow | ace26aa | 10, 6, 3 | margin low 9.39, 8.61, 7.22%, high 12.09, 10.50, 9.42% | 3.9 min |
| ilfd | fast | ace26aa | 26, 19, 14 | margin low 7.21, 11.49, 11.00%, high 10.70, 10.71, 10.33% | 4.4 min |
| phases | tt, ten mismatch samples | ace26aa | 6 to 10 at 600 MHz | 1.66 to 6.97 degrees, worst sample 6 | 1.6 to 2.4 min a sample |
| phases | tt | ace26aa | 8 | 2.71 degrees | 1.6 min |
| phases | slow | 5097e60 | 3 | 6.03 degrees | 1.9 min |
| phases | fast | 5097e60 | 15 | 2.18 degrees | 2.0 min |
| ring | tt, slow, fast | layout of commit 8252056, extracted | | code 0 at 786.4, 644.8, 971.0 MHz, code 31 at 318.1, 256.0, 404.9 MHz, cover margin 29.32, 7.47, 10.02% | 0.8, 0.8, 0.6 min |
| ring | tt, slow, fast | layout of commit 7ba84f3, extracted | | code 0 at 777.2, 424.8, 959.6 MHz, code 31 at 316.3, 254.6, 402.5 MHz, cover margin 29.53, -29.2, 10.55% | 0.8, 0.7, 0.6 min |

With the layout of commit 7ba84f3 at slow, fbp rose 4 times at trim code 0 where the ring core rose 6 times, so the logic would count two thirds of the ring's edges. The ring core itself ran at about 637 MHz, and the bench reports the counted 424.8 MHz.

The wall times were taken with two ngspice processes on a machine shared with other runs (load average 4 to 6 on 8 cores).
