.subckt ilfd vddr vdd gnd injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn
nring injp injn en t0 t1 t2 t3 t4 ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn ilfd_wave_model
.model ilfd_wave_model ilfd_wave vlogic={vdd}
.ends
