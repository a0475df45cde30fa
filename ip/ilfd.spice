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

* ring wire loads
cw_n1 n1 gnd 15f $ about 100 um of metal2 and metal3 from the core to its capacitor column and along it at 0.11 fF/um (kit extraction rules, 0.2 um wide, one neighbour), and 2 fF of via stacks
cw_n2 n2 gnd 15f
cw_n3 n3 gnd 15f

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

* slicers, ac coupled, self biased
xcs1 s1 n1 cap_cmim w=4.5u l=4.5u $ about 31f, keeps the slicer load on the node small
xrs1 q1 s1 gnd rppd w=0.5u l=60u b=3 $ feedback bias, slices at the node mean
xsp1 q1 s1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ trip point near mid supply with the stacked nmos
xsn1 q1 s1 f1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, limits the bias current
xsf1 f1 en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ footer, cuts the bias current while disabled
xsu1 q1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the slicer output high while disabled
xcs2 s2 n2 cap_cmim w=4.5u l=4.5u
xrs2 q2 s2 gnd rppd w=0.5u l=60u b=3
xsp2 q2 s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn2 q2 s2 f2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsf2 f2 en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu2 q2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs3 s3 n3 cap_cmim w=4.5u l=4.5u
xrs3 q3 s3 gnd rppd w=0.5u l=60u b=3
xsp3 q3 s3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsn3 q3 s3 f3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsf3 f3 en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu3 q3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* true and complement paths, three stages each
xa1n1 x1 q1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the slicer
xa1p1 x1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
xtgn1 y1 vdd q1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate matches the inverter delay
xtgp1 y1 gnd q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same gate area as the inverter
xa2n1 u1 x1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the phase driver and the feedback tap
xa2p1 u1 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos
xb2n1 v1 y1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the true path
xb2p1 v1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkun1 u1 v1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross coupling aligns the pair
xkup1 u1 v1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a third of the path inverter
xkvn1 v1 u1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkvp1 v1 u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa1n2 x2 q2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p2 x2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgn2 y2 vdd q2 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp2 y2 gnd q2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2n2 u2 x2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2p2 u2 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n2 v2 y2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p2 v2 y2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkun2 u2 v2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkup2 u2 v2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkvn2 v2 u2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkvp2 v2 u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa1n3 x3 q3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p3 x3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgn3 y3 vdd q3 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp3 y3 gnd q3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2n3 u3 x3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2p3 u3 x3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n3 v3 y3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p3 v3 y3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkun3 u3 v3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkup3 u3 v3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkvn3 v3 u3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkvp3 v3 u3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phase drivers
xdph0n ph0 u1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ drives a buf_4 input and 50f of wire
xdph0p ph0 u1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdph3n ph3 v1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdph3p ph3 v1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdph4n ph4 u2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdph4p ph4 u2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdph1n ph1 v2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdph1p ph1 v2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdph2n ph2 u3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdph2p ph2 u3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdph5n ph5 v3 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xdph5p ph5 v3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* feedback pair from node 3, dummies on nodes 1 and 2
xfbpn fbp u3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the ac coupled cml_div2 input
xfbpp fbp u3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbnn fbn v3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfbnp fbn v3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdu1n fdu1 u1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, same load as the feedback tap
xfdu1p fdu1 u1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdv1n fdv1 v1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdv1p fdv1 v1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdu2n fdu2 u2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdu2p fdu2 u2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfdv2n fdv2 v2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfdv2p fdv2 v2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* port wire loads
cw_vddr vddr gnd 20f $ wire load estimate
cw_vdd vdd gnd 20f $ wire load estimate
cw_injp injp gnd 15f $ wire load estimate
cw_injn injn gnd 15f $ wire load estimate
cw_vinj vinj gnd 10f $ wire load estimate
cw_t0 t0 gnd 10f $ wire load estimate
cw_t1 t1 gnd 10f $ wire load estimate
cw_t2 t2 gnd 10f $ wire load estimate
cw_t3 t3 gnd 10f $ wire load estimate
cw_t4 t4 gnd 10f $ wire load estimate
cw_en en gnd 10f $ wire load estimate
cw_ph0 ph0 gnd 15f $ wire load estimate
cw_ph1 ph1 gnd 15f $ wire load estimate
cw_ph2 ph2 gnd 15f $ wire load estimate
cw_ph3 ph3 gnd 15f $ wire load estimate
cw_ph4 ph4 gnd 15f $ wire load estimate
cw_ph5 ph5 gnd 15f $ wire load estimate
cw_fbp fbp gnd 15f $ wire load estimate
cw_fbn fbn gnd 15f $ wire load estimate
.ends ilfd
