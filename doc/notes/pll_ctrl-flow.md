# pll_ctrl: routed logic

pll_ctrl is taken through the stock OpenROAD flow on sg13g2_stdcell by `tclsh flow/run.tcl`, which is also the sign-off bench `flow`. The reference clock `clk` is constrained at 37.5 MHz and the fb counter's clock at 170 MHz, the rate that fb reaches in the band search at ratio 0 and the fast corner. fb reaches the reference domain only as a Gray count through two flip-flops, so the paths from fb to ref are bound by a maximum delay of one fb period (5.882 ns) without clock latency, and carry no hold check. The reset reaches the fb counter as a false path, because the OFF state that rst_n forces turns every oscillator off through en and vco_en, so fb is still when a reset of at least one reference cycle ends. Timing is repaired and reported at the kit's slow and fast Liberty corners with a 5% derate on every cell and net delay, early and late, on OpenRCX parasitics of the routed layout.

## Processor time

The first settings of the flow (speed mapping in ABC, timing-driven global placement, 40% utilisation, the flow's default thread count) took 812 s of processor time up to the final report. Detailed routing took 404 s of it, with 955 violations after its first pass, most of them shorts and spacing on Metal2 at the pins. Global placement took 290 s, timing-driven and on five to six threads.

Area mapping and placement without timing drive, on two threads, brought the run to 380 s. A site of padding on each side of every cell and one thread brought it to 234 s, with 480 violations after the first routing pass. The utilisation stays at 35% to keep the core small, since a trial at 30% with wider padding saved only another 30 s. Both clocks have several nanoseconds of slack, so nothing is lost by the lighter settings.

| settings | cells | first-pass violations | detailed routing | whole run |
|---|---|---|---|---|
| first | 2,680 after synthesis | 955 | 404 s | 812 s |
| area mapping, no timing drive, 2 threads | 2,143 after synthesis | 661 | 259 s | 380 s |
| and padding, 35% utilisation, 1 thread | 2,119 after synthesis | 480 | 156 s | 234 s |

The last row is the flow bench under `signoff sim` on commit ad2947a (219 s user, 15 s system, 229 s wall). The other rows are runs of the same flow by `make` on this machine while its settings were chosen, on the pump table before that commit.

## Results

Flow bench on commit ad2947a, routed and extracted:

| figure | slow | fast |
|---|---|---|
| setup slack | 3.262 ns | 4.795 ns |
| hold slack | 0.356 ns | 0.116 ns |
| power, fb at 170 MHz | 1.85 mW | 2.84 mW |
| power, fb at the reference rate (lock) | 1.65 mW | 2.52 mW |

The Gray crossing's worst path (fb_binary[9] to gray_meta[9], the count's top bit, which synthesis shares with the binary count) has 5.317 ns of slack against its 5.882 ns bound at slow and 5.658 ns at fast (flow bench under `signoff sim` with the crossing constrained, commit after c339ddc). The other figures of that run are those of the table.

Detailed routing ends with no violation. The standard cells cover 31,616 um² (2,347 cells without fill), in a core of 77,219 um² and a die of 99,392 um².

The power figures are OpenSTA's vectorless estimate at its default input activity, not a simulation of the calibration sequence. They are well above the 0.2 mW that the power budget gives the logic. In lock at slow the clock tree takes 23% and the 233 flip-flops 30%, because every register is clocked on every reference cycle and none is clock-gated. Gating the search and lock counters outside their states would remove much of that. This has not been tried.
