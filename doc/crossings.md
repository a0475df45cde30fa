# Corner crossings

The sign-off corners pair the slow process with heat and low supplies, and the fast process with cold and high supplies. Each block's shortest bench is also run once, outside CI, at the crossings that the specification's ranges allow, so that a block that only works where process and temperature pull the same way is found. The figures below are from the schematic of every block at commit d0b8cd2. They were made by `make crossings` (tools/crossings.tcl as committed with this page) on 2026-12-22, one deck at a time. The bias and counter decks ran under the runner's first form, which treated plain decks the same way. The trim ends at fastpassslow were run again after the drift bench's memo of block runs was keyed by header, because the first run took them from slowpassfast, the other crossing at 27 C.

| crossing | MOS | resistors, capacitors, HBT | temperature | vdd | vddh |
|---|---|---|---|---|---|
| slowcold | ss | wcs | -40 C | 1.14 V | 2.375 V |
| fasthot | ff | bcs | 125 C | 1.14 V | 2.375 V |
| slowpassfast | ss | bcs | 27 C | 1.2 V | 2.5 V |
| fastpassslow | ff | wcs | 27 C | 1.2 V | 2.5 V |

The two passive crossings are held at 27 C and nominal supplies, so that they show the split between transistors and passives alone. A deck whose cells hold no kit resistor, capacitor or HBT (the counter's) is not run at them.

## Running

Each plain deck gets what the sign-off tool gives it: the crossing's header, the project's cells, and the kit's standard cells through PDK_ROOT. The deck's own `.lib` lines, cell includes, `.temp` lines and `.param` lines for vdd and vddh are dropped, because the divider ring decks carry `.temp 27` and `.param vdd=1.2`, which would otherwise put those runs back at 27 C and 1.2 V. Levels that a deck sets itself stay as written, for example the ring decks' fixed 1.1 V vddr and 1.2 V trim levels and the cml_div2 deck's 1.1 V ring stand-in.

The oscillator bench (128 transients) and the ring's trim deck (32 transients of 160 ns) take too long for four crossings. Their place is taken by the loop bench's block decks, run through the drift bench's procedures. The oscillator with the bias cell runs at bands 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31 at both ends of the vctrl window (vctrl through 20 kOhm, 45 fF on each output), and f_low and f_high are taken over those bands. The overlaps are those of the five pairs, which include the carries of bits 3 and 4. The free-running ring runs on the bias cell's own vddr, with the lane loads, at trim codes 0 and 31. At fasthot and slowpassfast the top bands run near 2 GHz, where the decks' 12 ps step gives about 42 steps a cycle against the 50 that frequency needs, so f_high there is read with fewer steps than that rule asks. It clears its 1.2 GHz limit by more than 50%.

## Results

A limit is the specification's where a row holds the figure, and otherwise the architecture's target, marked (target).

| block | bench | figure | limit | slowcold | fasthot | slowpassfast | fastpassslow | verdict |
|---|---|---|---|---|---|---|---|---|
| bias | bias_startup | ok_us, each supply order | at most 1 us | 0.439, 0.379 | 0.223, 0.213 | 0.279, 0.215 | 0.373, 0.369 | pass |
| bias | bias_startup | settle_us, each supply order | at most 1 us | 0.375, 0.317 | 0.062, 0.123 | 0.177, 0.135 | 0.213, 0.237 | pass |
| vco | band decks | f_low_ghz | at most 0.9 GHz | 0.554 | 0.813 | 0.810 | 0.560 | pass |
| vco | band decks | f_high_ghz | at least 1.2 GHz | 1.460 | 1.911 | 1.974 | 1.446 | pass |
| vco | band decks | band_overlap_pct, worst of the five pairs | at least 5% | 11.90 | 7.69 | 9.81 | 10.19 | pass |
| ilfd | trim decks | free ring at trim codes 0 and 31 | 450 to 600 MHz inside (target) | 626.2, 273.4 MHz | 1033.6, 457.9 MHz | 838.2, 386.1 MHz | 808.8, 343.0 MHz | fail at fasthot |
| ilfd | ilfd_phase_spacing | spacing error at 0.2 V and 0.3 V injection | at most 12 deg | not locked | not locked | not locked | 22.1, 17.8 deg | fail |
| cml_div2 | cml_div2_range | ratio, both paths at both band ends | 2 | 2.0000 | 2.0000 | 2.0000 | 2.0000 | pass |
| cml_div2 | cml_div2_range | power_mw, oscillator path and ring path | 4 mW (target) | 2.06, 1.59 | 2.16, 1.67 | 2.24, 1.73 | 2.25, 1.73 | pass |
| tspc_div | tspc_div_range | ratio6, 7, 8 at 1 GHz | 6, 7, 8 within 0.001 | 6.0000, 7.0000, 8.0000 | 6.0000, 7.0000, 8.0000 | not run | not run | pass |
| tspc_div | tspc_div_range | first edge after reset, 1 GHz and 225 MHz | N within 0.5 | 6.0000, 7.0000, 8.0000 | 6.0000, 7.0000, 8.0000 | not run | not run | pass |
| tspc_div | tspc_div_range | power_uw_300mhz | 500 uW (target) | 34.2 | 38.2 | not run | not run | pass |
| pfd | pfd_wide | reset_pulse_ps | at least 150 ps (target) | 572 | 447 | 541 | 383 | pass |
| pfd | pfd_wide | wide_threshold_up_ns, dn_ns | about 1 ns (target) | 0.645, 0.645 | 0.270, 0.277 | 0.254, 0.262 | 0.660, 0.660 | off target |
| charge_pump | pump_match | match_worst_pct | none | 2.73 | 1.42 | 1.32 | 1.60 | recorded |
| charge_pump | pump_gain | lead and lag gain at codes 8 to 15 | 0.85 to 1.15 (target) | void, operating point fails | 0.832 to 0.865 | 0.858 to 0.895 | 0.834 to 0.866 | fail at fasthot and fastpassslow |
| charge_pump | pump_offset | gain_vctrl at 0.7, 1.2, 1.7 V | 0.85 to 1.15 (target) | void, operating point fails | 0.805, 0.863, 0.833 | 0.809, 1.115, 1.009 | 0.926, 0.963, 0.890 | fail at fasthot and slowpassfast |
| charge_pump | pump_offset | offset_ps_vctrl at 0.7, 1.2, 1.7 V | none | void | -23.0, -31.6, -52.1 | -3.7, -15.0, -37.7 | 11.2, -14.4, -39.0 | recorded |
| charge_pump, pfd | pump_offset | pump_mw, pfd_mw | 1.5 mW, 0.3 mW (target) | void | 1.30, 0.033 | 1.39, 0.032 | 1.37, 0.037 | pass |

## Findings

### Drawn divider ring at slowcold

At slow transistors and -40 C the drawn divider ring fails: its node slicers do not give a full swing, so the feedback pair and the six phases stop following the ring, and the trim search cannot succeed. This was seen on the extracted ring with the bias cell's own vddr and its lane, cml_div2 and counter loads, in a deck outside `make crossings`; the table above predates the ring's phase correction and its drawn layout, so its slowcold column does not show it. The specification's ranges include this crossing, so the drawn ring does not meet them. A repair of the slicers is not built yet (note ilfd: node slicers at slow and cold).

### Divider ring trim range at fasthot

At fasthot the free-running ring spans 457.9 to 1033.6 MHz over the trim codes, so 450 MHz (ratio code 0) lies 1.8% below the slowest code, and the trim search ends at code 31 with that residual. The ring runs faster when hot on the bias cell's vddr (see the note Divider ring centre over temperature), and ff transistors with bcs capacitors add to that. At the sign-off fast corner the same process is cold, so the corner does not show it. The fix belongs to the ring and bias cells: a flatter vddr slope, as that note asks, or more capacitance at the top of the trim bank. The ring's locking margin at 450 MHz at fasthot was not run.

### Phase spacing

The phase spacing deck runs at trim code 8 with a fixed 1.1 V vddr and a sine stand-in for the oscillator, so at a crossing it measures an untrimmed ring. At slowcold, fasthot and slowpassfast the ring is not locked at 600 MHz (periods of 2.14 and 2.50 ns, 1.20 and 1.60 ns, 1.77 and 1.70 ns at 0.2 and 0.3 V of injection), and the printed spacing means nothing. At fastpassslow it locks, and the worst gap error is 22.1 and 17.8 degrees against the specification's 12. The committed ring has no phase correction after its core yet, and 22 degrees is the bare core's known figure at the typical corner, so this shortfall is not one of the crossing. No spacing run after a trim search was made at the crossings.

### Pump at slowcold

In the pump gain deck (the run at code 8) and the pump offset deck (the runs at vctrl 1.7 V and 1.2 V) the transient operating point fails at slowcold after gmin and source stepping, so ngspice voids those runs and the runner records both decks as failed there. Whether the pump works at slowcold is therefore not known from these decks. The pump owner needs to find the node without a defined state at ss, -40 C and 1.14 V, or give the decks a start that converges.

### Pump gain

At fasthot the delivered charge near lock is 0.832 to 0.865 of the programmed charge over codes 8 to 15, and 0.805 to 0.863 over the vctrl window. fastpassslow gives 0.834 at code 8, and slowpassfast 0.809 at vctrl 0.7 V. All of these are below the 0.85 that the architecture asks of the pump. The pump_gain row is judged on the model bench's figure at the sign-off corners, so no row fails here, but the loop's bandwidth follows this gain at the crossings.

### Detector wide threshold

The lead at which wide is asserted is 0.25 to 0.28 ns at fasthot and slowpassfast, and 0.65 to 0.66 ns at slowcold and fastpassslow, against about 1 ns intended. Lock needs wide low for 64 cycles. The largest static pump offset at these crossings is 52 ps, so lock is not held off, but the threshold moves by a factor of 2.6 between crossings.

## Not run

- The oscillator bench and the ring's trim deck, replaced by the block decks described above because of their length. The trim deck was started at slowcold and stopped.
- The counter deck at the passive crossings, because its cells hold no kit passives or HBTs.
- The ring's locking margins after a trim search, and the drift bench, at any crossing.

The whole run took about 90 minutes of one core: the band and trim decks 4 to 5.5 minutes a crossing, the counter deck 8 minutes, the pump gain deck 3.5 to 4.5 minutes, the phase spacing, cml_div2 and pump offset decks 1.5 to 3 minutes, and the rest about a minute or less. The printed figures of every run are in build/crossings/figures.txt, with each deck and log beside them.
