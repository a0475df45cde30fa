* known-answer stand-in for the bias cell
.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok
bready r gnd v = (v(vddh) > 2.25 && v(vdd) > 0.6) ? 1 : 0
rf1 r k1 100k
cf1 k1 gnd {TAU1}
rf2 r k2 100k
cf2 k2 gnd {TAU2}
rf3 r k3 100k
cf3 k3 gnd {TAU3}
rfo r ko 100k
cfo ko gnd 10p
biv vddh ivco i = 100u*v(k2)
bim vddh icml i = 100u*v(k1)
bip vddh icp i = 25u*v(k1)
bvi vinj gnd v = 0.68*v(k1)
bvp vpre gnd v = 1.2*v(k1)
bvr vddr gnd v = 1.1*v(k3)
bok ok gnd v = (v(ko) > OKLEVEL) ? v(vdd) : 0
* collector and emitter nodes of the cell's npn13G2 devices
* xq2 holds 0.95 V, xq3 sees 1.3 V from 3 to 4 us only, xqs sees 0.6 of vddh while vdd is still off,
* xqa sees 0.6 of vdd while vddh is still off, and every level grows by a tenth at 125 C
bhot hot gnd v = temper > 100 ? 1.1 : 1
ba a gnd v = 0.7*v(k1)*v(hot)
bc2 c2 gnd v = 1.0*v(k1)*v(hot)
be2 e2 gnd v = 0.05*v(k1)*v(hot)
bc3 c3 gnd v = (time > 3u && time < 4u ? 1.3 : 0)*v(hot)
bna na gnd v = 0.6*v(vdd)*(v(vddh) < 0.1 ? 1 : 0)*v(hot)
bn1 n1 gnd v = v(na) + 0.75*v(k1)*v(hot)
bvg vg gnd v = (0.6*v(vddh)*(v(vdd) < 0.1 ? 1 : 0) + 0.85*v(k1))*v(hot)
bne ne gnd v = 0
.ends
