.subckt bias vddh vdd gnd en ivco icml icp vinj vpre vddr ok

* enable into vddh
* hold rests at vddh while en or vdd is low, so the cell stays off
xmp_lu hold gnd vddh vddh sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA pull-up
xmn_lu hold en gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong against the pull-up at a 1.14 v gate
xmp_li run hold vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives only gates
xmn_li run hold gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives only gates

* hold off
xmn_da a hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the core bases
xmn_ds st hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stops the kick
xmn_dn n1 hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns xmn_b and the core cascode off
xmn_dq c2 hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps xq2 at zero vce while pg rests at vddh
xmp_dg pg run vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns every ptat mirror off
xmp_dc pc run vddh vddh sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns every vbe mirror off

* ptat core
xq1 a a gnd gnd npn13G2 Nx=1 $ unit emitter
xq2 c2 a e2 gnd npn13G2 Nx=8 $ area ratio 8 for 54 mV of delta vbe
xmn_c2 pg n1 c2 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, stronger than xmn_b so xq2 stays just out of saturation
xr1 e2 gnd gnd rppd w=1u l=20u $ 10.7 uA ptat at 27 c
xmp1 a pg vddh vddh sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long for matching over vds
xmp2 pg pg vddh vddh sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmp1

* start-up
* xmn_st is long so that the kick stays near the operating current
xmp_st st gnd vddh vddh sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA pull-up
xq3 c3 a gnd gnd npn13G2 Nx=1 $ sinks the core current once up
xmn_c3 st vdd c3 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode from vdd, holds xq3 below a volt while st rises
xmn_st pg st gnd gnd sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ current-limited kick

* vbe over r
xmp4 n1 pg vddh vddh sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ptat feed of xqa
xqd1 n1 n1 na gnd npn13G2 Nx=1 $ drops a vbe so that xqa stays near one gate voltage of vce
xqa na n2 gnd gnd npn13G2 Nx=1 $ sets n2 to one vbe at the ptat current
xmn_b pc n1 n2 gnd sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the 21 uA of xr2, hv so that pc may reach vddh, wide to leave xmp4 headroom
xr2 n2 gnd gnd rppd w=0.5u l=68u $ 21 uA at 27 c
xmpc pc pc vddh vddh sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice xmp2 for twice the current

* ivco and icml, 100 uA half-ptat
xmp_vp ivco pg vddh vddh sg13_hv_pmos w=50.5u l=2u ng=5 as=17.17p ad=17.17p ps=101.68u pd=101.68u $ 67 uA ptat share
xmp_vc ivco pc vddh vddh sg13_hv_pmos w=25u l=2u ng=3 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ 33 uA vbe share
xmp_mp icml pg vddh vddh sg13_hv_pmos w=50.5u l=2u ng=5 as=17.17p ad=17.17p ps=101.68u pd=101.68u $ as xmp_vp
xmp_mc icml pc vddh vddh sg13_hv_pmos w=25u l=2u ng=3 as=8.5p ad=8.5p ps=50.68u pd=50.68u $ as xmp_vc

* icp, 25 uA flat
* equal ratios of both shares give a flat current, so icp times an rppd resistor is fixed
xmp_pp icp pg vddh vddh sg13_hv_pmos w=6.3u l=2u as=2.142p ad=2.142p ps=13.28u pd=13.28u $ 0.79 of the ptat current
xmp_pc icp pc vddh vddh sg13_hv_pmos w=12.6u l=2u ng=2 as=4.284p ad=4.284p ps=25.88u pd=25.88u $ 0.79 of the vbe current

* vinj replica, 40 uA half-ptat
xmp_ip injd pg vddh vddh sg13_hv_pmos w=20.2u l=2u ng=2 as=6.868p ad=6.868p ps=41.08u pd=41.08u $ 27 uA ptat share
xmp_ic injd pc vddh vddh sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 13 uA vbe share
xmn_inj injd injd gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of the injection device
xr_inj injd vinj gnd rppd w=0.5u l=50u $ 26 kohm filter
xc_inj vinj gnd cap_cmim w=50u l=50u $ 3.8 pF, 1.6 MHz corner

* vpre divider
* it stays on while en is low, so vctrl can be preset from reset
xr_pt vddh vpre gnd rppd w=0.5u l=100.9u $ 52 kohm, 25 kohm at vpre
xr_pb vpre gnd gnd rppd w=0.5u l=93.1u $ 48 kohm, 0.48 of vddh
xc_pre vpre gnd cap_cmim w=20u l=20u $ 0.6 pF filter

* vddr reference
* the loop sets vddr = vbe(xqs) + i(xr_e) re + (i(xmn_x) - i(xmp_n)) ra, with ra in xr_a and re in xr_e
* each um of xr_a adds 4.5 mV. for each 0.1 mV/K more, make xr_a 3.7u longer and xmp_n 0.39u wider
xmp_g vg pg vddh vddh sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5.5 uA ptat, a low gm for a small xc_b
xqs vg nm ne gnd npn13G2 Nx=1 $ error amplifier, its vbe is the constant part of the level
xr_e ne gnd gnd rppd w=0.5u l=30u $ degeneration for the loop bandwidth, 83 mV ptat part
xr_a vddr nm gnd rppd w=0.5u l=64.6u $ ptat part from the sink current, sets the slope
xmp_x xd pg vddh vddh sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ptat copy for the sink
xmn_xd xd xd gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching at 0.8 v vds
xmn_x nm xd gnd gnd sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mos sink, an npn here saturates at power-up and stalls the solver
* a vbe-plus-ptat sum below about 1.17 v cannot rise at 0.37 mV/K, so a small vbe current is taken back out
xmp_n nm pc vddh vddh sg13_hv_pmos w=0.82u l=2u as=0.2788p ad=0.2788p ps=2.32u pd=2.32u $ 1.1 uA vbe share, 7% of a vbe off the level
xc_b vg gnd cap_cmim w=30u l=30u $ dominant pole, no overshoot at any corner with the ring off

* vddr follower
* an hv nmos follower takes vddh - vddr, which an npn13G2 cannot at the fast corner or while vddr is still low
xmp_b vb pg vddh vddh sg13_hv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 43 uA for the buffer
xmp_f gnd vg vb vb sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ buffer, a gate voltage below vb keeps xqs under 1.5 v of vce
xmn_f vddh vb vddr gnd sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=800.68u pd=800.68u $ wide for a low gate voltage under body effect, so xmp_b keeps its headroom at slowcold
xr_bl vddr gnd gnd rppd w=2u l=42.1u $ 200 uA bleed holds vddr below 1.25 v with the ring off
xc_r1 vddr gnd cap_cmim w=75u l=75u $ decoupling, 8.4 pF each
xc_r2 vddr gnd cap_cmim w=75u l=75u $ as xc_r1
xc_r3 vddr gnd cap_cmim w=75u l=75u $ as xc_r1
xc_r4 vddr gnd cap_cmim w=75u l=75u $ as xc_r1
xc_r5 vddr gnd cap_cmim w=75u l=75u $ as xc_r1
xc_r6 vddr gnd cap_cmim w=75u l=75u $ as xc_r1

* current sense
xmp_k k pc vddh vddh sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA copy of the vbe current, the last to come up
xmn_k k k gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for a high diode voltage at 5 uA
xmn_j jd k gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv, so k may reach vddh
xmp_jd jd jd vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the sense current around into vdd
xmp_jm dly jd vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 uA charges the delay

* ok delay
* dly charges only from the core current, so ok stays low through any power-up order
xmn_jl dly vdd gnd gnd sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ leak well below the charge current
xmn_jr dly enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the delay while en is low
xc_d dly gnd cap_cmim w=50u l=50u $ 3.8 pF for about 0.5 us
xmn_db dlyb dly gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, dly moves slowly
xmp_db dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, dly moves slowly

* ok logic
xmn_eb enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
xmp_eb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xmn_o1 ok dlyb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the wire to the logic
xmn_o2 ok enb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the wire to the logic
xmp_o1 ok_mid dlyb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series stack
xmp_o2 ok enb ok_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ doubled for the series stack

* wire loads
cw_en en gnd 10f $ wire load estimate
cw_ivco ivco gnd 15f $ wire load estimate
cw_icml icml gnd 15f $ wire load estimate
cw_icp icp gnd 15f $ wire load estimate
cw_vinj vinj gnd 15f $ wire load estimate
cw_vpre vpre gnd 15f $ wire load estimate
cw_vddr vddr gnd 20f $ wire load estimate
cw_ok ok gnd 10f $ wire load estimate
.ends bias
