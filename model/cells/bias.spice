.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok
iivco vddh ivco 100u
iicml vddh icml 100u
iicp vddh icp 25u
vvinj vinj gnd 0.6
vvpre vpre gnd 1.2
vvddr vddr gnd 1.1
eok ok gnd en gnd 1
.ends
