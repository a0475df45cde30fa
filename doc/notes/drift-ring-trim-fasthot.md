# Divider ring trim range at fasthot

At the fasthot crossing (ff transistors, bcs passives and HBT, 125 C, 1.14 V and 2.375 V) the free-running divider ring no longer reaches 450 MHz at its slowest trim code, so the trim search at ratio code 0 ends at code 31 with 1.8% left over. The other crossings cover 450 to 600 MHz.

| crossing | trim code 0 | trim code 31 | 450 to 600 MHz inside |
|---|---|---|---|
| slowcold | 626.2 MHz | 273.4 MHz | yes |
| fasthot | 1033.6 MHz | 457.9 MHz | no, 450 MHz is 1.8% below code 31 |
| slowpassfast | 838.2 MHz | 386.1 MHz | yes |
| fastpassslow | 808.8 MHz | 343.0 MHz | yes |

Figures are from the schematic at commit d0b8cd2, the loop bench's trim block deck (bias cell's vddr, lane loads) run by `make crossings`.

## Cause

The ring speeds up when hot on the bias cell's vddr, as the note Divider ring centre over temperature shows at the typical process, and the fast transistors and small bcs capacitors add to that. The sign-off fast corner pairs the same process with -40 C, so it does not show the shortfall.

## Fix

A flatter vddr slope, which that note asks for anyway, lowers the hot end of the range. Otherwise the trim bank needs more capacitance at its top. Either change belongs to the ring or bias cell, and the ring's locking margin at 450 MHz must then be run at fasthot.
