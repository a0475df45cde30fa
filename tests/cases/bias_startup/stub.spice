* known-answer stand-in for the bias cell
.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok
bready r gnd v = (v(vddh) > 2.25 && v(vdd) > 0.6) ? 1 : 0
rf1 r c1 100k
cf1 c1 gnd {TAU1}
rf2 r c2 100k
cf2 c2 gnd {TAU2}
rf3 r c3 100k
cf3 c3 gnd {TAU3}
rfo r co 100k
cfo co gnd 10p
biv vddh ivco i = 100u*v(c2)
bim vddh icml i = 100u*v(c1)
bip vddh icp i = 25u*v(c1)
bvi vinj gnd v = 0.68*v(c1)
bvp vpre gnd v = 1.2*v(c1)
bvr vddr gnd v = 1.1*v(c3)
bok ok gnd v = (v(co) > OKLEVEL) ? v(vdd) : 0
.ends
