.subckt charge_pump_shift vddh gnd in inb outb
* outb falls through xsn when in rises and is pulled up through xsp once e has fallen, so
* both edges are driven from a settled state and the pulse keeps its width. With vdd low
* in stays low and the keeper holds outb high, which leaves the pump switches off.
xsn outb in gnd gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ fast fall with 1.14 V of drive against the keeper alone
xsp outb e vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ driven rise, off while e is high
xsk outb gnd vddh vddh sg13_hv_pmos w=0.5u l=4u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper, a few uA
xan arm outb gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ arms e within 0.2 ns of a pulse start at slow
xap arm outb vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xen1 e arm ex gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ series pair, full gate swing
xen2 ex inb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ series pair, source at ground for the 1.14 V gate
xep e arm vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ precharge, off while armed so e falls without contention
.ends

.subckt charge_pump_level vddh vdd gnd in clr out outb
xin inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ static, minimum
xip inb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ static, minimum
xa outb in gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ static shifter
xb out inb gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ static shifter
xc outb out vddh vddh sg13_hv_pmos w=0.5u l=0.9u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak latch
xd out outb vddh vddh sg13_hv_pmos w=0.5u l=0.9u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak latch
xk out clr gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ clears the latch while vdd is low
.ends

.subckt charge_pump_ota vddh gnd inp inn out iref vgp vcp vcn

* input pairs
* Both pairs are needed because the hv thresholds leave neither one working over the whole window.
xtn tn iref gnd gnd sg13_hv_nmos w=48u l=2u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ two units
xn1 a1 inp tn gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ moderate inversion
xn2 a2 inn tn gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ moderate inversion
xtp tp vgp vddh vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ two units
xp1 b1 inp tp tp sg13_hv_pmos w=20u l=1u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well tied to source to reach 1.8 V
xp2 b2 inn tp tp sg13_hv_pmos w=20u l=1u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well tied to source to reach 1.8 V

* folded cascode
xt1 a1 vgp vddh vddh sg13_hv_pmos w=48u l=4u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ above the full tail current
xt2 a2 vgp vddh vddh sg13_hv_pmos w=48u l=4u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ above the full tail current
xc1 o1 vcp a1 vddh sg13_hv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xc2 out vcp a2 vddh sg13_hv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xd1 o1 vcn b1 gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xd2 out vcn b2 gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xm1 b1 o1 gnd gnd sg13_hv_nmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ long for matching
xm2 b2 o1 gnd gnd sg13_hv_nmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ long for matching
.ends

.subckt charge_pump vddh vdd gnd up upb dn dnb iref c0 c1 c2 c3 pre vpre vctrl

* references
* The nmos unit is 24u/2u and the pmos unit of the up array 40u/2u, wide enough that each
* keeps its current with 0.15 V across it, so the cascodes fit under vctrl 1.8 V at slow.
xrf_n nrf iref gnd gnd sg13_hv_nmos w=48u l=2u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ two units for the 25 uA reference
xrf_c iref vcn nrf gnd sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ cascode as in the arrays, so the unit drains sit where theirs do
xrf_p nrp iref gnd gnd sg13_hv_nmos w=48u l=2u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ two units
xrf_q vgp vcn nrp gnd sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ cascode
xrf_d vgp vgp vddh vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ fixed pmos reference for tails and bias

* cascode and switch gate levels
xbl_1 vcu iref gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ one unit
xbl_cu vcu vcu vddh vddh sg13_hv_pmos w=2.5u l=0.5u as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 $ an eighth of the cascode density
xbl_2 vsu iref gnd gnd sg13_hv_nmos w=48u l=2u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ two units
xbl_su vsu vsu vddh vddh sg13_hv_pmos w=3u l=1u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ weak diode puts the switch gate about 1.35 V below vddh
xbl_3 vcn vgp vddh vddh sg13_hv_pmos w=20u l=4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ one unit
xbl_cn vcn vcn gnd gnd sg13_hv_nmos w=1u l=0.5u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ an eighth of the cascode density
xbl_4 vsn vgp vddh vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ two units
xbl_sn vsn vsn gnd gnd sg13_hv_nmos w=1u l=1.4u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ weak diode, switch saturated down to vctrl 0.55 V
xbl_cvsu vsu vddh cap_cmim w=52u l=52u $ 4 pF takes the gate charge that the pair does not cancel
xbl_cvsn vsn gnd cap_cmim w=52u l=52u $ 4 pF, as vsu
xbl_5 vhu iref gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ one unit
xbl_hu vhu vhu vddh vddh sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ an up unit, so vhu sits near vgu, some 0.4 V past the switch threshold
xbl_6 vln vgp vddh vddh sg13_hv_pmos w=20u l=4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ one unit
xbl_ln vln vln gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ a dn unit, some 0.3 V below the switch threshold
xbl_cvhu vhu vddh cap_cmim w=36u l=36u $ 2 pF
xbl_cvln vln gnd cap_cmim w=36u l=36u $ 2 pF
xbl_cvcu vcu vddh cap_cmim w=18u l=18u $ 0.5 pF
xbl_cvcn vcn gnd cap_cmim w=18u l=18u $ 0.5 pF

* code gates
* The code bits gate the unit sources and sinks, so no series switch takes headroom.
xgn_p0 gn0 c0_o iref gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ pass for the unit gate, no current
xgn_o0 gn0 c0_ob gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ holds an unused gate at ground
xgu_p0 gu0 c0_ob vgu vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ pass for the unit gate, no current
xgu_o0 gu0 c0_o vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ holds an unused gate at vddh
xgn_p1 gn1 c1_o iref gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgn_o1 gn1 c1_ob gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgu_p1 gu1 c1_ob vgu vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ as for bit 0
xgu_o1 gu1 c1_o vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgn_p2 gn2 c2_o iref gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgn_o2 gn2 c2_ob gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgu_p2 gu2 c2_ob vgu vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ as for bit 0
xgu_o2 gu2 c2_o vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgn_p3 gn3 c3_o iref gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgn_o3 gn3 c3_ob gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0
xgu_p3 gu3 c3_ob vgu vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ as for bit 0
xgu_o3 gu3 c3_o vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ as for bit 0

* dn sinks and their cascodes
xdn_sa nda iref gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ one unit, always on
xdn_ca pd vcn nda gnd sg13_hv_nmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ cascode, one unit
xdn_s0 nd0 gn0 gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ one unit
xdn_c0 pd vcn nd0 gnd sg13_hv_nmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ cascode, one unit
xdn_s1 nd1 gn1 gnd gnd sg13_hv_nmos w=48u l=2u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ two units
xdn_c1 pd vcn nd1 gnd sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ two units
xdn_s2 nd2 gn2 gnd gnd sg13_hv_nmos w=96u l=2u ng=8 as=2.184e-11 ad=1.824e-11 ps=0.0001236 pd=9.904e-05 $ four units
xdn_c2 pd vcn nd2 gnd sg13_hv_nmos w=32u l=0.5u ng=4 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 $ four units
xdn_s3 nd3 gn3 gnd gnd sg13_hv_nmos w=192u l=2u ng=16 as=4.008e-11 ad=3.648e-11 ps=0.0002227 pd=0.0001981 $ eight units
xdn_c3 pd vcn nd3 gnd sg13_hv_nmos w=64u l=0.5u ng=8 as=1.456e-11 ad=1.216e-11 ps=8.364e-05 pd=6.704e-05 $ eight units

* up sources and their cascodes
xup_sa nua vgu vddh vddh sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ one unit, always on
xup_ca pu vcu nua nua sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ cascode, well on its source
xup_s0 nu0 gu0 vddh vddh sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ one unit
xup_c0 pu vcu nu0 nu0 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ cascode, one unit
xup_s1 nu1 gu1 vddh vddh sg13_hv_pmos w=80u l=2u ng=8 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 $ two units
xup_c1 pu vcu nu1 nu1 sg13_hv_pmos w=40u l=0.5u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ two units
xup_s2 nu2 gu2 vddh vddh sg13_hv_pmos w=160u l=2u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 $ four units
xup_c2 pu vcu nu2 nu2 sg13_hv_pmos w=80u l=0.5u ng=8 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 $ four units
xup_s3 nu3 gu3 vddh vddh sg13_hv_pmos w=320u l=2u ng=32 as=6.38e-11 ad=6.08e-11 ps=0.0003528 pd=0.0003322 $ eight units
xup_c3 pu vcu nu3 nu3 sg13_hv_pmos w=160u l=0.5u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 $ eight units

* steering pairs
* The on gates sit at vsu and vsn, so each switch is saturated and holds pu and pd still while
* vctrl moves. The nmos pair is wider so that its channel charge is near that of the pmos pair.
xst_uon vctrl ug_on pu pu sg13_hv_pmos w=64u l=0.45u ng=4 as=1.696e-11 ad=1.216e-11 ps=9.812e-05 pd=6.552e-05 $ saturated at 200 uA up to vctrl 1.8 V, slow
xst_uoff idle ug_off pu pu sg13_hv_pmos w=64u l=0.45u ng=4 as=1.696e-11 ad=1.216e-11 ps=9.812e-05 pd=6.552e-05 $ same as the vctrl side
xst_don vctrl dg_on pd gnd sg13_hv_nmos w=96u l=0.45u ng=8 as=2.184e-11 ad=1.824e-11 ps=0.0001236 pd=9.904e-05 $ saturated at 200 uA down to vctrl 0.6 V
xst_doff idle dg_off pd gnd sg13_hv_nmos w=96u l=0.45u ng=8 as=2.184e-11 ad=1.824e-11 ps=0.0001236 pd=9.904e-05 $ same as the vctrl side

* replica
* One unit of each array behind a sixteenth of each switch, both on, meets at rep. Any
* difference of its up and dn currents flows through rr to idle, which the buffer holds at
* vctrl, and the amplifier moves vgu until it is gone.
xrp_s nur vgu vddh vddh sg13_hv_pmos w=40u l=2u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ one up unit
xrp_c pur vcu nur nur sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ as the up cascodes
xrp_w rep vsu pur pur sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ a sixteenth of the up switch
xrn_w rep vsn pdr gnd sg13_hv_nmos w=6u l=0.45u as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ a sixteenth of the dn switch
xrn_c pdr vcn ndr gnd sg13_hv_nmos w=8u l=0.5u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ as the dn cascodes
xrn_s ndr iref gnd gnd sg13_hv_nmos w=24u l=2u ng=2 as=8.16e-12 ad=4.56e-12 ps=4.936e-05 pd=2.476e-05 $ one dn unit
xrr rep idle gnd rppd w=0.5u l=153.8u $ 80 kOhm, so a millivolt of amplifier offset moves up by 0.1 %
xra vddh gnd rep idle vgu iref vgp vop von charge_pump_ota
xrc vgu vddh cap_cmim w=52u l=52u $ 4 pF sets the replica loop's dominant pole

* vdd detector for the code and preset shifters
* Their latches hold either state with vdd low, so a detector on vddh clears them then.
xvd_n vdl vdd gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ wins over the long pmos at vdd 1.14 V
xvd_p vdl vdd vddh vddh sg13_hv_pmos w=0.3u l=10u as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel, a few uA with vdd high

* up level shifter and switch drivers
* Two light inverters buffer the shifter. Both gates then follow ub, one through an inverter and
* the other through a pass gate, so both see two stages. The last stages swing only between vsu
* and vhu, so the two gates cross while both switches still conduct.
xlu vddh gnd up upb lu_ob charge_pump_shift
xub_1n ua lu_ob gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ light load on the shifter
xub_1p ua lu_ob vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xub_2n ub ua gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ drives two stages of 24u
xub_2p ub ua vddh vddh sg13_hv_pmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ twice the nmos
xuu_1n ug_1on ub gnd gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ drives the 48u of the last stage
xuu_1p ug_1on ub vddh vddh sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ twice the nmos
xuu_2n ug_on ug_1on vsu gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ equal rise and fall with vsu and vhu as rails
xuu_2p ug_on ug_1on vhu vhu sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ as strong as the nmos
xud_tn ug_1off vddh ub gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ pass gate in place of an inverter
xud_tp ug_1off gnd ub vddh sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ pass gate in place of an inverter
xud_2n ug_off ug_1off vsu gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ same as the vctrl side
xud_2p ug_off ug_1off vhu vhu sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ same as the vctrl side

* dn level shifter and switch drivers
* As on the up side, with the pass gate on the vctrl side and last stages between vln and vsn.
xld vddh gnd dn dnb ld_ob charge_pump_shift
xdb_1n da ld_ob gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ light load on the shifter
xdb_1p da ld_ob vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xdb_2n db da gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ drives two stages of 24u
xdb_2p db da vddh vddh sg13_hv_pmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ twice the nmos
xdu_tn dg_1on vddh db gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ pass gate in place of an inverter
xdu_tp dg_1on gnd db vddh sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ pass gate in place of an inverter
xdu_2n dg_on dg_1on vln gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ equal rise and fall with vln and vsn as rails
xdu_2p dg_on dg_1on vsn vsn sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 $ twice the nmos, with only vsn of drive
xdd_1n dg_1off db gnd gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ drives the 48u of the last stage
xdd_1p dg_1off db vddh vddh sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ twice the nmos
xdd_2n dg_off dg_1off vln gnd sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ same as the vctrl side
xdd_2p dg_off dg_1off vsn vsn sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 $ same as the vctrl side

* code and preset level shifters
xc0 vddh vdd gnd c0 vdl c0_o c0_ob charge_pump_level
xc1 vddh vdd gnd c1 vdl c1_o c1_ob charge_pump_level $ cascode
xc2 vddh vdd gnd c2 vdl c2_o c2_ob charge_pump_level $ cascode
xc3 vddh vdd gnd c3 vdl c3_o c3_ob charge_pump_level
xpr vddh vdd gnd pre vdl pre_o pre_ob charge_pump_level

* buffer input select and preset switch
xmx_vn bin pre_ob vctrl gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ small, only gate current flows
xmx_vp bin pre_o vctrl vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ small, only gate current flows
xmx_pn bin pre_o vpre gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ small, only gate current flows
xmx_pp bin pre_ob vpre vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ small, only gate current flows
xps_n vctrl pre_o idle gnd sg13_hv_nmos w=10u l=0.45u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ well below r1 in series with c1
xps_p vctrl pre_ob idle vddh sg13_hv_pmos w=20u l=0.45u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well below r1 in series with c1

* amplifier bias
xob_n vop iref gnd gnd sg13_hv_nmos w=12u l=2u as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05 $ half unit
xob_p vop vop vddh vddh sg13_hv_pmos w=1u l=2u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ narrow diode sets the cascode headroom
xon_p von vgp vddh vddh sg13_hv_pmos w=10u l=4u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ half unit
xon_n von von gnd gnd sg13_hv_nmos w=1u l=2u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ narrow diode sets the cascode headroom

* idle buffer
* The load sources 20 units, more than the dn current of code 15 while up is on alone.
xbf vddh gnd idle bin bf_o iref vgp vop von charge_pump_ota
xbf_on idle bf_o gnd gnd sg13_hv_nmos w=40u l=0.5u ng=2 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05 $ sinks the up current while dn is on alone
xbf_op idle vgp vddh vddh sg13_hv_pmos w=400u l=4u ng=40 as=7.9e-11 ad=7.6e-11 ps=0.0004358 pd=0.0004152 $ twenty units, 250 uA
xbf_rz bf_o bf_z gnd rppd w=1u l=1.8u $ zero nulling, about 1/gm of the output stage
xbf_cc bf_z idle cap_cmim w=26u l=26u $ 1 pF miller capacitor
xid_c idle gnd cap_cmim w=36u l=36u $ 2 pF holds the idle node through one pump pulse

* wire loads
cw_up up gnd 10f $ wire load estimate
cw_upb upb gnd 10f $ wire load estimate
cw_dn dn gnd 10f $ wire load estimate
cw_dnb dnb gnd 10f $ wire load estimate
cw_iref iref gnd 10f $ wire load estimate
cw_c0 c0 gnd 5f $ wire load estimate
cw_c1 c1 gnd 5f $ wire load estimate
cw_c2 c2 gnd 5f $ wire load estimate
cw_c3 c3 gnd 5f $ wire load estimate
cw_pre pre gnd 5f $ wire load estimate
cw_vpre vpre gnd 10f $ wire load estimate
cw_vctrl vctrl gnd 15f $ wire load estimate
.ends
