# Bias cell: enable through a ground switch

The first enable placed an hv NMOS switch between the core's common emitter node and gnd. With vddh up and vdd still at 0 V, the start-up path pulled the PMOS gates low and the core ran at 86 uA into ivco. Its return current passed through the switch's source-to-bulk diode, which clamped the floating node near 0.9 V (start-up bench, vddh first, tt, schematic).

The emitters now go straight to gnd. A pull-up from vddh against an hv NMOS driven by en forms a hold signal that rests at vddh whenever en or vdd is low. Hold grounds the core's bases, the start-up node and the Vbe loop, and its inverse pulls both mirror gate lines to vddh. The cell now carries under 2 nA on each current output with en low at tt, slowcold and fasthot (enable testbench, schematic).
