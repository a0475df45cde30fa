.subckt loop_filter vctrl gnd

* zero resistor r1, 20 kOhm
* With the measured oscillator gain (0.118 per volt at typical) and the pump's full current the
* crossover is 2.08 MHz at typical, 1.69 MHz at slow and 2.54 MHz at fast.
* rppd is 260 Ohm/sq at typical, so each half is 76.9u/2u (10 kOhm with its heads).
xr1a vctrl r1_mid gnd rppd w=2u l=76.9u $ first half of r1, 2u wide for matching and noise
xr1b r1_mid c1_top gnd rppd w=2u l=76.9u $ second half of r1

* zero capacitor c1, 24 pF
* cap_cmim is 1.5 fF/um2 plus 40 aF/um of edge, so each 63.2u square gives 6.0 pF.
xc1a c1_top gnd cap_cmim w=63.2u l=63.2u $ quarter of c1
xc1b c1_top gnd cap_cmim w=63.2u l=63.2u $ quarter of c1
xc1c c1_top gnd cap_cmim w=63.2u l=63.2u $ quarter of c1
xc1d c1_top gnd cap_cmim w=63.2u l=63.2u $ quarter of c1

* shunt capacitor c2
* The 0.5 pF shunt is split as 140 fF at the pump output, 50 fF at the oscillator input,
* about 15 fF of r1 parasitic and 5 fF of wire, which leaves 0.3 pF here.
xc2 vctrl gnd cap_cmim w=14.1u l=14.1u $ 0.30 pF

* wire loads
cw_vctrl vctrl gnd 5f $ wire load estimate
.ends
