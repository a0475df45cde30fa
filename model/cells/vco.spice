.subckt vco vddh vdd gnd vctrl b0 b1 b2 b3 b4 en ibias outp outn
rbias ibias gnd 8k
vemit emit gnd 0
nosc vctrl b0 b1 b2 b3 b4 en emit phi half freq outp outn vco_phase_model
.model vco_phase_model vco_phase vlogic={vdd} vhigh={vddh} swing=0.5
.ends
