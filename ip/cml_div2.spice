.subckt cml_div2 vddh vdd gnd fip fin vip vin sel ibias out

* tail bias
xmbias ibias ibias gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ diode for 100 uA, pin near 0.93 V at tt, long for mirror accuracy

* sel level shifter
xmselp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local complement of sel
xmseln selb sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlsn1 selhb sel gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls down with 1.14 V gate drive against the cross-coupled pair
xmlsn2 selh selb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlsp1 selhb selh vddh vddh sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak cross-coupled load
xmlsp2 selh selhb vddh vddh sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rests with selh low while vdd is down
xmlowp vlow vdd vddh vddh sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and weak, so the nmos wins once vdd is up
xmlown vlow vdd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlsn3 selh vlow gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ forces selh low while vdd is down

* ring path input, ac coupled
xccp fip ap cap_cmim w=7u l=7u $ with the shunt cap, halves the 1.1 V swing to keep the pair out of saturation
xccn fin an cap_cmim w=7u l=7u
xcsp ap gnd cap_cmim w=7u l=7u
xcsn an gnd cap_cmim w=7u l=7u
xrbp ap vref gnd rppd w=0.5u l=14u b=3 $ 30 kOhm, corner near 35 MHz
xrbn an vref gnd rppd w=0.5u l=14u b=3
xrreft vddh vref gnd rppd w=0.5u l=15u b=3 $ vref about 1.5 V, 30 uA
xrrefb vref gnd gnd rppd w=0.5u l=22.5u b=3
xcref vref gnd cap_cmim w=10u l=10u

* oscillator path input, level shift by one vbe
xqfp vddh vip bp gnd npn13G2 Nx=1 $ follower keeps the input pair out of saturation
xqfn vddh vin bn gnd npn13G2 Nx=1
xmsfp bp selh sfp gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ off with sel low
xmsfn bn selh sfn gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtfp sfp ibias gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 100 uA
xmtfn sfn ibias gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* input selector
xqap cn ap ea gnd npn13G2 Nx=1
xqan cp an ea gnd npn13G2 Nx=1
xqbp cn bp eb gnd npn13G2 Nx=1
xqbn cp bn eb gnd npn13G2 Nx=1
xmsa ea selhb sa gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ tail switch, about 80 mV drop
xmsb eb selh sb gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmta sa ibias gnd gnd sg13_hv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 250 uA
xmtb sb ibias gnd gnd sg13_hv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xrcm vddh cm gnd rppd w=1u l=9.5u $ drops the clock high level to about 1.9 V for the lower tier
xrlcp cm cp gnd rppd w=1u l=5u $ about 0.45 V clock swing
xrlcn cm cn gnd rppd w=1u l=5u

* master latch, tracks while cp is high
xqmcp mt cp tm gnd npn13G2 Nx=1
xqmcn mh cn tm gnd npn13G2 Nx=1
xqmtp mp sp mt gnd npn13G2 Nx=1 $ takes the inverted slave output, so the pair divides by two
xqmtn mn sn mt gnd npn13G2 Nx=1
xqmhp mn mp mh gnd npn13G2 Nx=1
xqmhn mp mn mh gnd npn13G2 Nx=1
xmtm tm ibias gnd gnd sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 200 uA
xrlmp vddh mp gnd rppd w=1u l=5.4u $ about 0.35 V swing, enough to switch the next pair fully
xrlmn vddh mn gnd rppd w=1u l=5.4u

* slave latch, tracks while cn is high
xqscp st cn ts gnd npn13G2 Nx=1
xqscn sh cp ts gnd npn13G2 Nx=1
xqstp sn mp st gnd npn13G2 Nx=1
xqstn sp mn st gnd npn13G2 Nx=1
xqshp sn sp sh gnd npn13G2 Nx=1
xqshn sp sn sh gnd npn13G2 Nx=1
xmts ts ibias gnd gnd sg13_hv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrlsp vddh sp gnd rppd w=1u l=5.4u
xrlsn vddh sn gnd rppd w=1u l=5.4u

* cml to cmos, ac coupled into an inverter biased at its own threshold
xcop sp oi cap_cmim w=10u l=10u
xcon sn di cap_cmim w=10u l=10u $ dummy, balances the slave outputs
xrop oi vm gnd rppd w=0.5u l=19u b=4 $ 50 kOhm, corner near 20 MHz
xron di vm gnd rppd w=0.5u l=19u b=4
xmrefp vm vm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size replica of the first inverter
xmrefn vm vm gnd gnd sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xcvm vm gnd cap_cmim w=10u l=10u
xmo1p o1 oi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gain near 6 lifts the 0.3 V swing
xmo1n o1 oi gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2p o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2n o2 o1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo3p out o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the counter clock input
xmo3n out o2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cw_fip fip gnd 15f $ wire load estimate
cw_fin fin gnd 15f $ wire load estimate
cw_vip vip gnd 15f $ wire load estimate
cw_vin vin gnd 15f $ wire load estimate
cw_sel sel gnd 10f $ wire load estimate
cw_ibias ibias gnd 10f $ wire load estimate
cw_out out gnd 10f $ wire load estimate
cw_cp cp gnd 5f $ wire load estimate
cw_cn cn gnd 5f $ wire load estimate
cw_mp mp gnd 5f $ wire load estimate
cw_mn mn gnd 5f $ wire load estimate
cw_sp sp gnd 5f $ wire load estimate
cw_sn sn gnd 5f $ wire load estimate
.ends
