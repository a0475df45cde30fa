# ilfd: layout

The divider ring is drawn by `layout/ilfd.tcl`, a Magic script that places cells from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and wires them with painted rectangles and vias. `make layout` runs it and writes `build/gds/ilfd.gds`, and `tools/extblock.py` then adds the EXTBlock layer that Magic leaves out of its rppd cells. Every device size is a variable at the top of the script, grouped as in the schematic (ring, injection, fixed caps, trim bits, slicers, duty correction, buffers, interpolators). The three node chains and the six interpolators are drawn by loops, and every ilfd_slicer gets the same passive group: coupling capacitor, the two halves of its feedback resistor side by side, and the filter capacitor over the coupling capacitor, joined to the resistors' middle on metal3.

![ilfd layout](../plots/ilfd_layout.png)

The picture is made by `make doc/plots/ilfd_layout.png` (`tools/layout_plot.py`, KLayout with the kit's layer colours).

## Floorplan

| region, bottom to top | contents |
|---|---|
| row B | ring core (xp1, xn1, xn2, xp2, xn2off, xn3), the 15 trim switches in five-switch lanes, the injection dummy xdum |
| capacitor region | one column per ring node with the node slicer's coupling capacitor and filter capacitor on top, the injection coupling and dummy capacitors with their gate bias resistors on the left, each node slicer's feedback resistors between its column and the next (the gate-side half nearer the column), the stage 3 load right of column 3 |
| row S | the three node slicers with their feedback pairs (fbp and fbn on node 3, dummies on nodes 1 and 2), each over its column |
| duty correction passives | under each section of row A: the square slicer's resistors, the ramp resistor, and over it the ramp capacitor, the square slicer's coupling capacitor and its filter capacitor |
| row A | the enable inverter, then one section per node: square slicer, squaring inverter, true and complement paths, cross-coupled pair |
| interpolator passives | one tile per interpolator: the three tap resistors with the sum, slicer coupling and filter capacitors over them, the slicer's resistors |
| row C | one section per interpolator: tap NOR, slicer, restoring inverters, phase driver |

A row of transistors is a tap strip (ptap or ntap 1 um wide under metal1, with the gnd and body rails on metal2 above it), a lower channel for sources and drains, the transistors with their gate contacts at the top, and an upper channel for gates. Each net has a metal2 track in a channel, and a net found in both channels is joined by a metal3 jumper at one of its gates, or where it leaves the row upward. Row B's PMOS wells are on vddr, those of rows S, A and C on vdd.

The ring core and its columns sit 60 um in from the left edge, so that column 2 lies under node 2's duty correction passives and the node slicer outputs reach the outer nodes' ramp resistors over 54 um lines, drawn equal and two tracks apart.

Between a row and the passives under it lies a band of metal3 lines, one for each net, with metal4 risers down from the row's ports and up from the passives. A port is moved along its row until its riser clears every riser of another net coming up from below, so the lines can always be ordered. The script stops with an error where two risers of different nets would overlap. Each interpolator's sum node stays inside its tile on a metal3 line of its own, and the interpolator tiles are ordered 3, 0, 1, 4, 5, 2 so that each node's two sources sit under its section of row A.

A capacitor column holds, from the bottom, the fixed capacitor, trim bits 4 to 0 and the node slicer's coupling capacitor. The top plates of the fixed and trim capacitors are joined by a TopMetal1 spine down the column centre, which meets the ring node's riser from row B through a TopVia1 under the fixed capacitor. The spine ends 4.6 um below the coupling capacitor, so that it keeps 1.64 um from that capacitor's top plate, and joins its bottom plate through a TopVia1 and a metal5 tab. Each trim capacitor's bottom plate reaches its switch through a metal5 tab and a metal4 riser in the column's lane in row B, and the fixed capacitor's bottom plate reaches row B's gnd rail the same way.

## Results

Layout and ip/ilfd.spice of commit 018951b, Magic extraction with capacitance only, as `signoff extract` writes it.

| figure | value |
|---|---|
| size | 215.7 x 284.9 um |
| CELL.area_um2 | 61442 |
| CELL.wiring_fF | 2211 |
| DRC, kit's KLayout deck | 0 errors |
| LVS against the schematic with its cw_ lines removed | match |

About a third of the area is empty, beside the capacitor region and between the duty correction groups, because row C's six tiles set the width and the three node chains must sit over their tiles.

### Trim range on the extracted netlist

`signoff sim signoff/ilfd.toml ring --corner CORNER` with the ring bench of commit 3b5b4dd on the layout and ip/ilfd.spice of commit 018951b, one corner at a time (not a sign-off run). Its count of codes at which the feedback tap dropped ring periods (tap_dropped_codes) was 0 at every corner.

| corner | code 0 | code 31 | trim_cover margin (at least 5 %) | bench time |
|---|---|---|---|---|
| tt | 781.3 MHz | 317.2 MHz | 29.5 % | 0.6 min |
| slow | 640.9 MHz | 255.4 MHz | 6.8 % | 0.6 min |
| fast | 963.8 MHz | 403.7 MHz | 10.3 % | 0.7 min |

The slow corner has little room. With the slicers of commit ace26aa and the node slicer's gate-side resistor on the far side (layout of commit 7ba84f3, 7.6 fF on each node slicer's gate), fbp rose only 4 times where the ring core rose 6 at code 0, and the bench gave -29.2 % at slow. Moving that resistor next to its column took the gate to 7.1 fF, and the tap then followed (6.3 % at slow, commit 6609469). The schematic of commit ace26aa gave 13.1 % at slow.

### Ring node wiring

| node | extracted wiring | in row B | riser, spine and coupling capacitor link | schematic estimate |
|---|---|---|---|---|
| n1 | 17.6 fF | 7.5 fF | 10.1 fF | 15 fF |
| n2 | 17.7 fF | 7.7 fF | 10.0 fF | 15 fF |
| n3 | 20.0 fF | 10.0 fF | 10.0 fF | 15 fF |

The split was taken from a copy of the script without the riser and the spine. About 4 fF of each column is the fringe of the capacitors' own TopMetal1 plates, which Magic extracts as wiring of the top plate's net (first layout, commit bb0fe83, in a copy without the capacitors), and 1.6 fF is the link from the spine to the coupling capacitor's bottom plate. n3 carries 2.3 fF more than n1 and n2 because its track runs from column 3 back to stage 1's PMOS gate under column 1. The ring nodes' upper tracks sit on lines of their own with an empty line on either side, which took 1.4 fF off n1 and n3 (commit 18746ef).

### Node chains and interpolators

| net, for each of the three nodes or six interpolators | extracted wiring |
|---|---|
| node slicer gate (xnodeN/xslice/gate) | 7.0 to 7.1 fF |
| node slicer output (xnodeN/sliced) | 14.1 to 14.6 fF |
| ramp | 7.5 fF |
| square slicer gate, output | 9.9 to 10.2 fF, 11.0 to 11.3 fF |
| true outputs u1 to u3, complement outputs v1 to v3 | 35.4 to 36.5 fF, 34.4 to 36.2 fF |
| interpolator sum | 9.5 fF |
| interpolator slicer gate, restored output | 14.0 to 14.8 fF, 19.7 to 21.3 fF |
| ph0 to ph5 | 11.6 to 11.8 fF |
| fbp, fbn | 8.4 fF, 4.7 fF |
| taps (tap0 to tap5, driven by the tap NORs) | 40.2 to 67.0 fF |

The schematic carries no wire load on these nets. An earlier layout (commit 46ded2f, against the schematic of commit 9c84b35), which routed the square slicer's gate and output up to 60 um across the cell, gave 16 to 21 fF on each of them with 1.9 fF between gate and output. In the ring bench's free-running deck at code 0 (typical) its square slicer output then swung only from 0.39 to 0.68 V, against 0.06 to 1.14 V on the schematic. With the feedback pair in row A (commit 51fa83e) the node slicer outputs carried 20 to 32 fF. The same loads, added to the schematic as capacitors, made fbp miss 2 of its 12 rising edges in 15 ns in that deck, so the feedback pair now sits beside the slicer. On the extracted netlist of commit 7a94d3a, fbp rises once per ring period (1.3 ns) over the last 5 ns of that deck.

## Checks

| command | time |
|---|---|
| `make build/gds/ilfd.gds` | 1.6 s |
| `signoff extract signoff/ilfd.toml` | 2.8 s |
| `signoff run signoff/ilfd.toml --only drc,lvs,pex` | 6.8 s (drc 6 s) |
| the lvs check on a copy of the schematic without the cw_ lines | 8.0 s |

The lvs check of `signoff run` refuses the schematic as long as it holds the estimated wire loads: "the schematic holds ideal elements, which can't be drawn: cw_n1, cw_n2, cw_n3, cw_vddr, cw_vdd and 17 more". `signoff extract` leaves them out and matches, and the lvs check passes on a copy of the schematic without the cw_ lines.

The layout fault `tests/faults/layout_spine_via.patch` leaves out the TopVia1 at the top of each spine, so each node slicer's coupling capacitor floats on its bottom plate. LVS fails on it (the layout has 144 nets against the schematic's 141), and DRC stays clean. It can only be judged once the clean LVS passes.

## Traps

- Magic writes rppd cells without EXTBlock (111/0), and then the kit's decks see no resistor. `tools/extblock.py` draws it from the cell's GatPoly and PolyRes grown by 0.18 um, with gaps under 0.31 um closed, as Magic's own output style describes it.
- Magic's own snake rppd comes back from its GDS as self-shorted pieces (one read as l = 0.48 mm, w = 4.5 um). A bent resistor is therefore drawn as straight segments in series, joined on metal2 with both ends on one side: two 60 um segments for b = 1 and four 28 um segments for b = 3. The straight 38 um ramp resistor is drawn as two 19 um segments for the same reason. LVS merges the segments and matches. The extracted netlist holds the segments as separate rppd, which drops the model's bend terms (0.73 um of length each) and adds the contact heads of the extra segments. By the model's formula this lowers the 28 um tap resistors by about 1.2 % and the 60 um feedback resistors by about 0.3 %.
- With the bottom gate contact left out (botc 0), the MOS generator centres the cell on the diffusion and the top contact together, so the diffusion sits 0.095 um below the cell origin. Source and drain contacts sit l / 2 + 0.19 um from the gate's centre at any length, and the script stops on a finger under 0.3 um wide, where the generator draws its contacts differently.
- At w = 0.3 um the source and drain stripes are only 0.16 um long. A metal1 stub that runs past the stripe's end comes within 0.14 um of the gate contact (M1.b), so stubs end at the diffusion centre.
- Via pads wider than a track on neighbouring rails or tracks leave 0.2 um gaps and 0.05 um notches (M2.b), so lower pads are no taller than a track. Two risers of one net closer than a via pitch share one via3 and a metal4 bar (V3.b).
- `magic::gencell` leaves its new cell as the edit cell in batch mode. The script makes each cell in a scratch cell, deletes the instance, and places it with `getcell`, which also puts the cell's origin exactly on the given point.

## Not done

Ports are labelled on their own tracks and rails inside the cell, not at its edge, and no LEF is written. Antenna rules are not run. The empty quarter of the area was not reclaimed.
