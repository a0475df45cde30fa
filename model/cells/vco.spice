.subckt vco vddh vdd gnd vctrl b0 b1 b2 b3 b4 en ibias outp outn f0=1.2e9 kvco_rel=0.11
rbias ibias gnd 8k
nosc vctrl outp outn vco_phase_model
.model vco_phase_model vco_phase f0={f0} kvco_rel={kvco_rel} vmid=1.2 vhigh={vddh} swing=0.5
.ends
