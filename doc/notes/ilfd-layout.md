# ilfd: layout

The divider ring is drawn by `layout/ilfd.tcl`, a Magic script that places cells from the kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and wires them with painted rectangles and vias. `make layout` runs it and writes `build/gds/ilfd.gds`, and `tools/extblock.py` then adds the EXTBlock layer that Magic leaves out of its rppd cells. Every device size is a variable at the top of the script, grouped as in the schematic (ring, injection, fixed caps, trim bits, slicers, buffers, drivers), and repeated structures are drawn by loops over the three ring nodes.

![ilfd layout](../plots/ilfd_layout.png)

The picture is made by `make doc/plots/ilfd_layout.png` (`tools/layout_plot.py`, KLayout with the kit's layer colours).

## Floorplan

| region, bottom to top | contents |
|---|---|
| row B | ring core (xp1, xn1, xn2, xp2, xn2off, xn3), the 15 trim switches in five-switch lanes, the injection dummy xdum |
| capacitor region | one column per ring node, injection coupling and dummy capacitors with their gate bias resistors on the left, each slicer's bias resistor to the right of its column, the stage 3 load right of column 3 |
| row S | the three slicers, each over its own column |
| jog band | q1 to q3 on metal3 |
| row A | one section per ring node: buffers, cross-coupled pairs, phase drivers, feedback taps or dummies; the enable inverter in section 1 |

A row of transistors is a tap strip (ptap or ntap 1 um wide under metal1, with the gnd and body rails on metal2 above it), a lower channel for sources and drains, the transistors with their gate contacts at the top, and an upper channel for gates. Each net has a metal2 track in a channel, and a net found in both channels is joined by a metal3 jumper at one of its gates, or at its exit where it leaves the row upward. Tracks are packed onto lines from the left. Connections between regions are metal4 risers on via stacks, each at its own x, and the script stops with an error if two risers of different nets overlap. Row A and row S are on vdd, row B's PMOS wells are on vddr.

A capacitor column holds, from the bottom, the fixed capacitor, trim bits 4 to 0 and the slicer coupling capacitor. The top plates of the fixed and trim capacitors are joined by a TopMetal1 spine down the column centre, which meets the ring node's riser from row B through a TopVia1 under the fixed capacitor. The spine ends 4.6 um below the slicer capacitor so that it keeps 1.64 um from that capacitor's top plate (s1 to s3), and joins the slicer capacitor's bottom plate through a TopVia1 and a metal5 tab. Each trim capacitor's bottom plate reaches its switch through a metal5 tab and a metal4 riser in the column's lane in row B, and the fixed capacitor's bottom plate reaches row B's gnd rail the same way.

## Results

Commit 18746ef, Magic extraction with capacitance only, as `signoff extract` writes it.

| figure | value |
|---|---|
| size | 107.8 x 112.5 um |
| CELL.area_um2 | 12127 |
| CELL.wiring_fF | 664 |
| DRC, kit's KLayout deck | 0 errors |
| LVS against the schematic with its cw_ lines removed | match |

### Ring node wiring

| node | extracted wiring | in row B and the riser | in the capacitor column | schematic estimate |
|---|---|---|---|---|
| n1 | 17.8 fF | 7.4 fF | 10.4 fF | 15 fF |
| n2 | 17.9 fF | 7.5 fF | 10.4 fF | 15 fF |
| n3 | 19.9 fF | 9.5 fF | 10.4 fF | 15 fF |

The split between row B and the column was taken from a copy of the script without the spine and the riser. About 4 fF of each column is the fringe of the capacitors' own TopMetal1 plates, which Magic extracts as wiring of the top plate's net, and about 2 fF is the link from the spine to the slicer capacitor's bottom plate. n3 carries 2 fF more than n1 and n2 because its track runs from column 3 back to stage 1's PMOS gate under column 1. The ring nodes' upper tracks sit on lines of their own with an empty line on either side, which took 1.4 fF off n1 and n3.

| node | extracted wiring |
|---|---|
| s1, s2, s3 (slicer inputs) | 5.9, 5.9, 5.3 fF |
| q1, q2, q3 (slicer outputs) | 19.0, 16.1, 16.5 fF |
| gate, dgate | 9.3, 7.4 fF |

## Checks

| command | time |
|---|---|
| `make build/gds/ilfd.gds` | 1 s |
| `signoff extract signoff/ilfd.toml` | 1.6 s |
| `signoff run signoff/ilfd.toml --only drc,lvs,pex` | 7 s (drc 6 s) |

The lvs check of `signoff run` refuses the schematic as long as it holds the estimated wire loads: "the schematic holds ideal elements, which can't be drawn: cw_n1, cw_n2, cw_n3, cw_vddr, cw_vdd and 17 more". `signoff extract` leaves them out and matches.

The layout fault `tests/faults/layout_spine_via.patch` leaves out the TopVia1 at the top of each spine, so each slicer capacitor's bottom plate floats. LVS fails on it ("unmatched nets of the layout: net@(67.355,71.01)m5 (1 cap_cmim bottom plate)"), and DRC stays clean.

## Traps

- Magic writes rppd cells without EXTBlock (111/0), and then the kit's decks see no resistor. `tools/extblock.py` draws it from the cell's GatPoly and PolyRes grown by 0.18 um, with gaps under 0.31 um closed, as Magic's own output style describes it.
- Magic's own snake rppd comes back from its GDS as self-shorted pieces (one read as l = 0.48 mm, w = 4.5 um). The slicer resistors (0.5 x 60 um with 3 bends) are therefore drawn as four straight 60 um segments in series, joined on metal2. LVS merges them and matches. The extracted netlist holds four rppd of 60 um, 0.4 % less resistance than the bent schematic device with its bend terms.
- With the bottom gate contact left out (botc 0), the MOS generator centres the cell on the diffusion and the top contact together, so the diffusion sits 0.095 um below the cell origin.
- At w = 0.3 um the source and drain stripes are only 0.16 um long. A metal1 stub that runs past the stripe's end comes within 0.14 um of the gate contact (M1.b), so stubs end at the diffusion centre.
- Via pads wider than a track on neighbouring rails or tracks leave 0.2 um gaps and 0.05 um notches (M2.b). Lower pads are now no taller than a track.
- `magic::gencell` leaves its new cell as the edit cell in batch mode. The script makes each cell in a scratch cell, deletes the instance, and places it with `getcell`, which also puts the cell's origin exactly on the given point.
