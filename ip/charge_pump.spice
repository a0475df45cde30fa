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

.subckt charge_pump vddh vdd gnd up upb dn dnb iref c0 c1 c2 c3 pre vpre vctrl

* reference sink
* Every pump source and sink is a copy of one 12.5 uA unit (nmos 8u/4u, pmos 20u/4u in two
* fingers) behind its own copy of the series switch, so the code switches do not skew the ratio.
xbn_sw bn_s vddh gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 $ always on, two unit switches
xbn_dio iref iref bn_s gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ two units for the 25 uA reference, long channel for output resistance

* pmos reference
xbp_nsw bp_n vddh gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 $ always on, two unit switches
xbp_n vgp iref bp_n gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ two units, its drain sits mid window
xbp_sw bp_s gnd vddh vddh sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 $ always on, two unit switches
xbp_dio vgp vgp bp_s vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ two unit sources as the diode

* up sources, unit and code bits
xup_swa up_sa gnd vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ always on, unit switch
xup_srca pu vgp up_sa vddh sg13_hv_pmos w=20u l=4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ one unit, 12.5 uA
xup_sw0 up_s0 c0_ob vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ one unit switch
xup_src0 pu vgp up_s0 vddh sg13_hv_pmos w=20u l=4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ one unit, 12.5 uA
xup_sw1 up_s1 c1_ob vddh vddh sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 $ two unit switches
xup_src1 pu vgp up_s1 vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ two units, 25 uA
xup_sw2 up_s2 c2_ob vddh vddh sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05 $ four unit switches
xup_src2 pu vgp up_s2 vddh sg13_hv_pmos w=80u l=4u ng=8 as=1.82e-11 ad=1.52e-11 ps=0.0001036 pd=8.304e-05 $ four units, 50 uA
xup_sw3 up_s3 c3_ob vddh vddh sg13_hv_pmos w=32u l=0.45u ng=8 as=7.28e-12 ad=6.08e-12 ps=4.364e-05 pd=3.504e-05 $ eight unit switches
xup_src3 pu vgp up_s3 vddh sg13_hv_pmos w=160u l=4u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 $ eight units, 100 uA

* dn sinks, unit and code bits
xdn_swa dn_sa vddh gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ always on, unit switch
xdn_snka pd iref dn_sa gnd sg13_hv_nmos w=8u l=4u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ one unit, 12.5 uA
xdn_sw0 dn_s0 c0_o gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ one unit switch
xdn_snk0 pd iref dn_s0 gnd sg13_hv_nmos w=8u l=4u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ one unit, 12.5 uA
xdn_sw1 dn_s1 c1_o gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 $ two unit switches
xdn_snk1 pd iref dn_s1 gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ two units, 25 uA
xdn_sw2 dn_s2 c2_o gnd gnd sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06 $ four unit switches
xdn_snk2 pd iref dn_s2 gnd sg13_hv_nmos w=32u l=4u ng=4 as=8.48e-12 ad=6.08e-12 ps=5.012e-05 pd=3.352e-05 $ four units, 50 uA
xdn_sw3 dn_s3 c3_o gnd gnd sg13_hv_nmos w=16u l=0.45u ng=8 as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05 $ eight unit switches
xdn_snk3 pd iref dn_s3 gnd sg13_hv_nmos w=64u l=4u ng=8 as=1.456e-11 ad=1.216e-11 ps=8.364e-05 pd=6.704e-05 $ eight units, 100 uA

* steering pairs
* The switch sources follow vctrl during a pulse and that charge returns to the idle node,
* so the pmos pair is kept as small as the headroom allows. The nmos pair is wider so that
* the channel charge each vctrl-side switch releases at turn-off nearly cancels.
xst_uon vctrl ug_on pu vddh sg13_hv_pmos w=10u l=0.45u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ smallest that keeps headroom at vctrl 1.8 V, slow
xst_uoff idle ug_off pu vddh sg13_hv_pmos w=10u l=0.45u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ same as the vctrl side
xst_don vctrl dg_on pd gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ channel charge near that of the pmos switch
xst_doff idle dg_off pd gnd sg13_hv_nmos w=8u l=0.45u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ same as the vctrl side

* vdd detector for the code and preset shifters
* Their latches hold either state with vdd low, so a detector on vddh clears them then.
xvd_n vdl vdd gnd gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ wins over the long pmos at vdd 1.14 V
xvd_p vdl vdd vddh vddh sg13_hv_pmos w=0.3u l=10u as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel, a few uA with vdd high

* up level shifter
xlu vddh gnd up upb lu_ob charge_pump_shift

* up switch drivers
* Both gates follow lu_ob, one through two inverters and the other through a pass gate and
* an inverter. The last stages fall fast and rise slowly, so the pmos pair makes before it breaks.
xuu_1n ug_1on lu_ob gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ light first stage
xuu_1p ug_1on lu_ob vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xuu_2n ug_on ug_1on gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ fast fall turns the switch on
xuu_2p ug_on ug_1on vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ slow rise turns it off
xud_tn ug_1off vddh lu_ob gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ pass gate in place of an inverter
xud_tp ug_1off gnd lu_ob vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ pass gate in place of an inverter
xud_2n ug_off ug_1off gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ same skew as the vctrl side
xud_2p ug_off ug_1off vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ same skew as the vctrl side

* dn level shifter
xld vddh gnd dn dnb ld_ob charge_pump_shift

* dn switch drivers
* Both gates follow ld_ob as in the up path. A pass gate stands in for one inverter so that
* either polarity has two stages, and the last stages rise fast and fall slowly, so the nmos
* pair makes before it breaks.
xdu_tn dg_1on vddh ld_ob gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ pass gate in place of an inverter
xdu_tp dg_1on gnd ld_ob vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ pass gate in place of an inverter
xdu_2n dg_on dg_1on gnd gnd sg13_hv_nmos w=0.6u l=0.45u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ weaker: the slower fall holds the dn switch on longer, which cancels most of the up pair's extra charge
xdu_2p dg_on dg_1on vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ fast rise turns it on
xdd_1n dg_1off ld_ob gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ light first stage
xdd_1p dg_1off ld_ob vddh vddh sg13_hv_pmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xdd_2n dg_off dg_1off gnd gnd sg13_hv_nmos w=1u l=0.45u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ same skew as the vctrl side
xdd_2p dg_off dg_1off vddh vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ same skew as the vctrl side

* code and preset level shifters
xc0 vddh vdd gnd c0 vdl c0_o c0_ob charge_pump_level
xc1 vddh vdd gnd c1 vdl c1_o c1_ob charge_pump_level
xc2 vddh vdd gnd c2 vdl c2_o c2_ob charge_pump_level
xc3 vddh vdd gnd c3 vdl c3_o c3_ob charge_pump_level
xpr vddh vdd gnd pre vdl pre_o pre_ob charge_pump_level

* buffer input select and preset switch
xmx_vn bin pre_ob vctrl gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ small, only gate current flows
xmx_vp bin pre_o vctrl vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ small, only gate current flows
xmx_pn bin pre_o vpre gnd sg13_hv_nmos w=2u l=0.45u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ small, only gate current flows
xmx_pp bin pre_ob vpre vddh sg13_hv_pmos w=4u l=0.45u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ small, only gate current flows
xps_n vctrl pre_o idle gnd sg13_hv_nmos w=10u l=0.45u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ well below r1 in series with c1
xps_p vctrl pre_ob idle vddh sg13_hv_pmos w=20u l=0.45u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well below r1 in series with c1

* buffer bias
xbc_n vcp iref gnd gnd sg13_hv_nmos w=8u l=4u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ half unit
xbc_p vcp vcp vddh vddh sg13_hv_pmos w=1u l=2u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ narrow diode sets the cascode headroom
xbd_p vcn vgp vddh vddh sg13_hv_pmos w=20u l=4u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 $ half unit
xbd_n vcn vcn gnd gnd sg13_hv_nmos w=1u l=2u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ narrow diode sets the cascode headroom

* buffer input pairs
* Both pairs are needed because the hv thresholds leave neither one working over the whole window.
xbf_tn bf_tn iref gnd gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 $ unit tail
xbf_n1 bf_a1 idle bf_tn gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ input pair, moderate inversion
xbf_n2 bf_a2 bin bf_tn gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ input pair, moderate inversion
xbf_tp bf_tp vgp vddh vddh sg13_hv_pmos w=40u l=4u ng=4 as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 $ unit tail
xbf_p1 bf_b1 idle bf_tp bf_tp sg13_hv_pmos w=20u l=1u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well tied to source to reach 1.8 V
xbf_p2 bf_b2 bin bf_tp bf_tp sg13_hv_pmos w=20u l=1u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ well tied to source to reach 1.8 V

* buffer folded cascode
xbf_t1 bf_a1 vgp vddh vddh sg13_hv_pmos w=48u l=4u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ above the full tail current
xbf_t2 bf_a2 vgp vddh vddh sg13_hv_pmos w=48u l=4u ng=4 as=1.272e-11 ad=9.12e-12 ps=7.412e-05 pd=4.952e-05 $ above the full tail current
xbf_c1 bf_o1 vcp bf_a1 vddh sg13_hv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xbf_c2 bf_o2 vcp bf_a2 vddh sg13_hv_pmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xbf_d1 bf_o1 vcn bf_b1 gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xbf_d2 bf_o2 vcn bf_b2 gnd sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 $ cascode
xbf_b1 bf_b1 bf_o1 gnd gnd sg13_hv_nmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ mirror, long for matching
xbf_b2 bf_b2 bf_o1 gnd gnd sg13_hv_nmos w=8u l=2u as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 $ mirror, long for matching

* buffer output stage
* The load sources the whole dn current while up is on alone.
xbf_on idle bf_o2 gnd gnd sg13_hv_nmos w=20u l=0.5u as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05 $ sinks the up current while dn is on alone
xbf_op idle vgp vddh vddh sg13_hv_pmos w=280u l=4u ng=28 as=5.62e-11 ad=5.32e-11 ps=0.00031124 pd=0.00029064 $ seven units, 175 uA
xbf_rz bf_o2 bf_z gnd rppd w=1u l=1.8u $ zero nulling, about 1/gm of the output stage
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
