* small ring for the hbt probe tests
.subckt other a b
xq9 a b 0 0 npn13G2 Nx=1
.ends
.subckt ring vcc gnd bias outp
+ outn
xqa p1 p2 e1 gnd npn13G2 Nx=1
xqb outp n1 e1 gnd npn13G2 Nx=2
xqt e1 bias gnd gnd npn13G2 Nx=3
xqv p2 p1 e2 gnd npn13G2v Nx=1
xmn n1 bias gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends
.subckt quiet a b
r1 a b 1k
.ends
