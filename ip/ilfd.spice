.subckt ilfd_slicer in out feedback en vdd gnd coupling=8.2u
xcc gate in cap_cmim w={coupling} l={coupling} $ about 100f, large against the gate so that the small ramps reach it
xrf feedback filtered gnd rppd w=0.5u l=60u b=1 $ bias from a full-swing node, split by a cap so that little of its square wave reaches the small input
xcf filtered gnd cap_cmim w=5.8u l=5.8u
xrg filtered gate gnd rppd w=0.5u l=60u b=1
xsp out gate vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, since the trip-point mismatch sets each phase edge, and short, because at 0.26 um the bias loops limit-cycled on the drawn wiring. Trip near mid supply with the stacked nmos.
xsn out gate foot gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf foot en gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ footer, cuts the bias current while disabled
xsu out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the output high while disabled
.ends ilfd_slicer

.subckt ilfd_node node true complement feedp feedn en vdd gnd
xslice node sliced sliced en vdd gnd ilfd_slicer coupling=3u $ about 14f, light on the ring node, and a small gate swing gives the bias loop more gain

* duty correction
xri sliced ramp gnd rppd w=0.5u l=9u $ about 5k, with the ramp cap and its load about a quarter of the 600 MHz period. At 10k and more the ramp was too small for the square slicer on the drawn wiring.
xci ramp gnd cap_cmim w=6u l=6u $ no larger, or the ramp gets too small for its slicer above 600 MHz at slow
xsquare ramp square x en vdd gnd ilfd_slicer $ biased from the first true-path inverter, so its duty and not its soft output mean is held

* true and complement paths
xrn sharp square gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ full swing ahead of the split, otherwise the pass gate lags by about 30 ps
xrp sharp square vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xa1n x sharp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p x sharp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgn y vdd sharp gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp y gnd sharp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2n complement x gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2p complement x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n true y gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p true y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkun true complement gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkup true complement vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xkvn complement true gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkvp complement true vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* feedback pair from the node slicer, a dummy on nodes 1 and 2
xfpn feedp sliced gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfpp feedp sliced vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfnn feedn feedp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfnp feedn feedp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ilfd_node

.subckt ilfd_interpolator source tap previous next en enb out vdd gnd
xtp1 tapx enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ nor with enb, so every tap rests low while disabled
xtp2 tap source tapx vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xtn1 tap source gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn2 tap enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* equal weights on the phase and its two neighbours
xr1 previous sum gnd rppd w=0.5u l=15u b=3 $ about 32k, well above the tap drivers
xr2 tap sum gnd rppd w=0.5u l=15u b=3
xr3 next sum gnd rppd w=0.5u l=15u b=3
xcsum sum gnd cap_cmim w=3u l=3u $ with the three resistors and the drawn load, about a quarter of the 600 MHz period

xslice sum sliced restored en vdd gnd ilfd_slicer $ biased from the restored output for the same reason as the duty slicer
xgn middle sliced gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp middle sliced vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn restored middle gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhp restored middle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn out restored gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ drives a buf_4 input and 50f of wire
xdp out restored vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
.ends ilfd_interpolator

.subckt ilfd vddr vdd gnd injp injn vinj t0 t1 t2 t3 t4 en ph0 ph1 ph2 ph3 ph4 ph5 fbp fbn

* enable
xenbn enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ enable inverter, static
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos for a mid trip point

* injection coupling and gate bias
xcinj gate injp cap_cmim w=8u l=8u $ about 97f, several times the gate so most of the swing reaches it
xrinj gate vinj gnd rppd w=0.5u l=40u $ about 21k, corner well below the injected rate

* matching dummy on injn
xcdum dgate injn cap_cmim w=8u l=8u $ same as the injection coupling
xrdum dgate vinj gnd rppd w=0.5u l=40u $ same as the gate bias
xdum gnd dgate gnd gnd sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ same gate as the injection device

* stage 1, injected
xp1 n1 n3 vddr vddr sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ ring input, strong enough to lift node 1 against the injection device
xn1 n1 gate gnd gnd sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ mirrors vinj at 4.5 times its 40 uA

* stage 2
xn2 n2 n1 gnd gnd sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ wide so the vddr-driven edges set the frequency
xp2 n2 enb vddr vddr sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ triode load, off while disabled
xn2off n2 enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks node 2 low while disabled

* stage 3, resistor load
xn3 n3 n2 gnd gnd sg13_lv_nmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ strongly driven, pulls node 3 low against the load
xrload vddr n3 gnd rppd w=0.75u l=6u $ about 2.1k, where the phase and gain limited edges meet


* fixed node capacitance
xcfix1 n1 gnd cap_cmim w=8.3u l=8.3u $ sets the top of the trim range
xcfix2 n2 gnd cap_cmim w=8.3u l=8.3u
xcfix3 n3 gnd cap_cmim w=8.3u l=8.3u

* trim bank, each bit split over the three nodes
xct01 n1 sw01 cap_cmim w=2.42u l=2.42u $ bit 0
xst01 sw01 t0 gnd gnd sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u $ on resistance scaled with the bit
xct02 n2 sw02 cap_cmim w=2.42u l=2.42u
xst02 sw02 t0 gnd gnd sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xct03 n3 sw03 cap_cmim w=2.42u l=2.42u
xst03 sw03 t0 gnd gnd sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xct11 n1 sw11 cap_cmim w=3.44u l=3.44u $ bit 1
xst11 sw11 t1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ on resistance scaled with the bit
xct12 n2 sw12 cap_cmim w=3.44u l=3.44u
xst12 sw12 t1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xct13 n3 sw13 cap_cmim w=3.44u l=3.44u
xst13 sw13 t1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xct21 n1 sw21 cap_cmim w=4.89u l=4.89u $ bit 2
xst21 sw21 t2 gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ on resistance scaled with the bit
xct22 n2 sw22 cap_cmim w=4.89u l=4.89u
xst22 sw22 t2 gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xct23 n3 sw23 cap_cmim w=4.89u l=4.89u
xst23 sw23 t2 gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xct31 n1 sw31 cap_cmim w=6.93u l=6.93u $ bit 3
xst31 sw31 t3 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ on resistance scaled with the bit
xct32 n2 sw32 cap_cmim w=6.93u l=6.93u
xst32 sw32 t3 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xct33 n3 sw33 cap_cmim w=6.93u l=6.93u
xst33 sw33 t3 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xct41 n1 sw41 cap_cmim w=9.83u l=9.83u $ bit 4
xst41 sw41 t4 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ on resistance scaled with the bit
xct42 n2 sw42 cap_cmim w=9.83u l=9.83u
xst42 sw42 t4 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xct43 n3 sw43 cap_cmim w=9.83u l=9.83u
xst43 sw43 t4 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* node buffers, duty correction and the feedback pair
xnode1 n1 u1 v1 fdp1 fdn1 en vdd gnd ilfd_node
xnode2 n2 u2 v2 fdp2 fdn2 en vdd gnd ilfd_node
xnode3 n3 u3 v3 fbp fbn en vdd gnd ilfd_node

* phase correction, each phase blended with its neighbours
xcorr0 v1 tap0 tap5 tap1 en enb ph0 vdd gnd ilfd_interpolator
xcorr1 u2 tap1 tap0 tap2 en enb ph1 vdd gnd ilfd_interpolator
xcorr2 v3 tap2 tap1 tap3 en enb ph2 vdd gnd ilfd_interpolator
xcorr3 u1 tap3 tap2 tap4 en enb ph3 vdd gnd ilfd_interpolator
xcorr4 v2 tap4 tap3 tap5 en enb ph4 vdd gnd ilfd_interpolator
xcorr5 u3 tap5 tap4 tap0 en enb ph5 vdd gnd ilfd_interpolator
.ends ilfd
