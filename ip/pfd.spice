.subckt pfd_delay vdd gnd in out
xdn drv in gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ drives the rc alone
xdp drv in vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xr drv rc gnd rppd w=0.5u l=43u $ 23 kohm
xc rc gnd cap_cmim w=5.7u l=5.7u $ 50 fF, 1.15 ns with xr
xon out rc gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum, a slow input edge
xop out rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos
.ends

.subckt pfd_sample vdd gnd d ck q

* clock phases
xc1n ckb ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum, every device here is
xc1p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xc2n ckp ckb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xc2p ckp ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* master, open while ck is low
xm1n ma ckb d gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xm1p ma ckp d vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xm2n mb ma gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xm2p mb ma vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xm3n mf mb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xm3p mf mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xm4n ma ckp mf gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xm4p ma ckb mf vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06

* slave, open while ck is high
xs1n sa ckp mb gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xs1p sa ckb mb vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xs2n q sa gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xs2p q sa vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xs3n sf q gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xs3p sf q vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xs4n sa ckb sf gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
xs4p sa ckp sf vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
.ends

.subckt pfd vdd gnd ref fb en up upb dn dnb wide

* up flip-flop, clock inversion
xup_ckn up_ckb ref gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ light load, only the master gate
xup_ckp up_ckb ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos for equal edges

* up master, armed while ref is low
xup_mn1 up_mb up_ckb up_mx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair, doubled width
xup_mn2 up_mb up_m up_mx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ hold path, same as the arm path
xup_mn3 up_mx rstb gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ reset foot, series with the above
xup_mp1 up_mb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ reset pull-up, single device
xup_mp2 up_my up_ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ keeper stack, not timing critical
xup_mp3 up_mb up_m up_my vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ keeper stack, not timing critical
xup_min up_m up_mb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum inverter
xup_mip up_m up_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos

* up slave, set on the rising edge of ref
xup_sn1 up_qb up_q up_sx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ hold path
xup_sn2 up_qb ref up_sz gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xup_sn3 up_sz up_m up_sx gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xup_sn4 up_sx rstb gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xup_sp1 up_qb rstb vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ reset pull-up sets the reset edge
xup_sp2 up_sy up_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xup_sp3 up_qb ref up_sy vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xup_sp4 up_qb up_m up_sy vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xup_qn up_q up_qb gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ drives the reset gate and both output paths
xup_qp up_q up_qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos

* dn flip-flop, clock inversion
xdn_ckn dn_ckb fb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ light load, only the master gate
xdn_ckp dn_ckb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos for equal edges

* dn master, armed while fb is low
xdn_mn1 dn_mb dn_ckb dn_mx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair, doubled width
xdn_mn2 dn_mb dn_m dn_mx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ hold path, same as the arm path
xdn_mn3 dn_mx rstb gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ reset foot, series with the above
xdn_mp1 dn_mb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ reset pull-up, single device
xdn_mp2 dn_my dn_ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ keeper stack, not timing critical
xdn_mp3 dn_mb dn_m dn_my vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ keeper stack, not timing critical
xdn_min dn_m dn_mb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum inverter
xdn_mip dn_m dn_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos

* dn slave, set on the rising edge of fb
xdn_sn1 dn_qb dn_q dn_sx gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ hold path
xdn_sn2 dn_qb fb dn_sz gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xdn_sn3 dn_sz dn_m dn_sx gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xdn_sn4 dn_sx rstb gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ three in series on the clock path
xdn_sp1 dn_qb rstb vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ reset pull-up sets the reset edge
xdn_sp2 dn_sy dn_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xdn_sp3 dn_qb fb dn_sy vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xdn_sp4 dn_qb dn_m dn_sy vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ keeper stack, minimum
xdn_qn dn_q dn_qb gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ drives the reset gate and both output paths
xdn_qp dn_q dn_qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos

* reset gate
xrs_an1 rs_and up_q rs_ax gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair
xrs_an2 rs_ax dn_q gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair
xrs_ap1 rs_and up_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum, drives one slow stage
xrs_ap2 rs_and dn_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum, drives one slow stage

* reset delay
* Two long-channel inverters stretch the reset pulse so that the pump switches settle
* fully at zero phase error, which removes the dead zone.
xrs_d1n rs_d1 rs_and gnd gnd sg13_lv_nmos w=0.5u l=0.3u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ long channel for delay
xrs_d1p rs_d1 rs_and vdd vdd sg13_lv_pmos w=1u l=0.3u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ long channel for delay
xrs_d2n rs_d2 rs_d1 gnd gnd sg13_lv_nmos w=0.5u l=0.3u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ long channel for delay
xrs_d2p rs_d2 rs_d1 vdd vdd sg13_lv_pmos w=1u l=0.3u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ long channel for delay

* enable and reset driver
xrs_en1 rs_en rs_d2 rs_ex gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair
xrs_en2 rs_ex en gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ series pair
xrs_ep1 rs_en rs_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ matches the series nmos
xrs_ep2 rs_en en vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ matches the series nmos
xrs_bn rstb rs_en gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ fans out to twelve gates
xrs_bp rstb rs_en vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ fans out to twelve gates

* up outputs
* The true path has two inverters and the complement path a pass gate and one inverter,
* so both edges leave at the same time.
xuo_an up_a up_q gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ first of two in the true path
xuo_ap up_a up_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xuo_bn up up_a gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ drives the pump level shifter
xuo_bp up up_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ twice the nmos
xuo_tn up_t vdd up_q gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ pass gate in place of an inverter
xuo_tp up_t gnd up_q vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ pass gate in place of an inverter
xuo_cn upb up_t gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ drives the pump level shifter
xuo_cp upb up_t vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ twice the nmos

* dn outputs
xdo_an dn_a dn_q gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ first of two in the true path
xdo_ap dn_a dn_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ twice the nmos
xdo_bn dn dn_a gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ drives the pump level shifter
xdo_bp dn dn_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ twice the nmos
xdo_tn dn_t vdd dn_q gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ pass gate in place of an inverter
xdo_tp dn_t gnd dn_q vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ pass gate in place of an inverter
xdo_cn dnb dn_t gnd gnd sg13_lv_nmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ drives the pump level shifter
xdo_cp dnb dn_t vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ twice the nmos

* wide detector
* up is sampled about 1 ns after ref rises (0.8 to 1.4 ns over the corners) and dn as long after
* fb rises. Each sample is held for a whole period, so the logic can take wide on ref through
* its own synchroniser.
xwd_ref vdd gnd ref ref_d pfd_delay
xwd_fb vdd gnd fb fb_d pfd_delay
xws_up vdd gnd up_q ref_d ws_up pfd_sample
xws_dn vdd gnd dn_q fb_d ws_dn pfd_sample

* wide output, low while en is low
xw_en enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum
xw_ep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ twice the nmos
xw_o1n wide_b ws_up gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum
xw_o2n wide_b ws_dn gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ minimum
xw_o1p wide_x ws_up vdd vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ series pair
xw_o2p wide_b ws_dn wide_x vdd sg13_lv_pmos w=2u l=0.13u as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ series pair
xw_d1n wide wide_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ drives the logic input
xw_d2n wide enb gnd gnd sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ drives the logic input
xw_d1p wide_y wide_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ series pair
xw_d2p wide enb wide_y vdd sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ series pair

* wire loads
cw_ref ref gnd 10f $ wire load estimate
cw_fb fb gnd 10f $ wire load estimate
cw_en en gnd 5f $ wire load estimate
cw_up up gnd 10f $ wire load estimate
cw_upb upb gnd 10f $ wire load estimate
cw_dn dn gnd 10f $ wire load estimate
cw_dnb dnb gnd 10f $ wire load estimate
cw_wide wide gnd 10f $ wire load estimate
.ends
