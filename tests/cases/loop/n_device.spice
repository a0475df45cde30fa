.subckt stage vdd gnd in out
  n1 in out vco_phase_model
.ends
