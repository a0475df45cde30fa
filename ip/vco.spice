.subckt vco vddh vdd gnd vctrl b0 b1 b2 b3 b4 en ibias outp outn

* reference and enable
xq0 ibias ibias e0 gnd npn13G2 Nx=1 $ diode for the 100 uA reference, pin near 1.04 V
xre0 e0 gnd gnd rppd w=1u l=9.6u $ 0.25 V of degeneration so the mirror ratios follow the resistor ratios
xmoff ibias enl gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the mirror line low while en is low

* tuning transconductor
xmv vcp vctrl sv gnd sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ w/l of 80 keeps it conducting at vctrl = 0.6 V
xrs sv sg gnd rppd w=1u l=125u $ 32 kohm, about 30 uA of tuning current per volt
xmven sg enh gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cuts the tuning current while en is low
xmpc vcp vcp vddh vddh sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 2 um long against flicker noise, wide for headroom at vctrl = 1.8 V

* ring stage 1
xq1a p1 p3 ea1 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq1b n1 n3 ea1 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq1c p1 n1 eb1 gnd npn13G2 Nx=1 $ latch pair, its share of the stage current sets the delay
xq1d n1 p1 eb1 gnd npn13G2 Nx=1 $ latch pair
xr1p top1 p1 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr1n top1 n1 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr1t vddh top1 gnd rppd w=2u l=2.8u $ 0.15 V drop keeps the buffer pair out of saturation
xq1t ea1 ibias ta1 gnd npn13G2 Nx=3 $ 0.3 mA, three reference units
xr1a ta1 gnd gnd rppd w=1u l=3.2u $ a third of the reference degeneration
xq1l eb1 ibias tb1 gnd npn13G2 Nx=1 $ 95 uA less the tuning current
xr1b tb1 gnd gnd rppd w=1u l=10u $ 2.6 kohm, large so the injected current subtracts one for one
xm1i tb1 vcp vddh vddh sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of the tuning current into the latch tail emitter
cw_p1 p1 gnd 5f $ wire load estimate
cw_n1 n1 gnd 5f $ wire load estimate

* ring stage 2
xq2a p2 p1 ea2 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq2b n2 n1 ea2 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq2c p2 n2 eb2 gnd npn13G2 Nx=1 $ latch pair, its share of the stage current sets the delay
xq2d n2 p2 eb2 gnd npn13G2 Nx=1 $ latch pair
xr2p top2 p2 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr2n top2 n2 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr2t vddh top2 gnd rppd w=2u l=2.8u $ 0.15 V drop keeps the buffer pair out of saturation
xq2t ea2 ibias ta2 gnd npn13G2 Nx=3 $ 0.3 mA, three reference units
xr2a ta2 gnd gnd rppd w=1u l=3.2u $ a third of the reference degeneration
xq2l eb2 ibias tb2 gnd npn13G2 Nx=1 $ 95 uA less the tuning current
xr2b tb2 gnd gnd rppd w=1u l=10u $ 2.6 kohm, large so the injected current subtracts one for one
xm2i tb2 vcp vddh vddh sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of the tuning current into the latch tail emitter
cw_p2 p2 gnd 5f $ wire load estimate
cw_n2 n2 gnd 5f $ wire load estimate

* ring stage 3
xq3a p3 p2 ea3 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq3b n3 n2 ea3 gnd npn13G2 Nx=1 $ input pair, 0.15 mA each
xq3c p3 n3 eb3 gnd npn13G2 Nx=1 $ latch pair, its share of the stage current sets the delay
xq3d n3 p3 eb3 gnd npn13G2 Nx=1 $ latch pair
xr3p top3 p3 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr3n top3 n3 gnd rppd w=1u l=5.9u $ 1.55 kohm for 0.45 V swing
xr3t vddh top3 gnd rppd w=2u l=2.8u $ 0.15 V drop keeps the buffer pair out of saturation
xq3t ea3 ibias ta3 gnd npn13G2 Nx=3 $ 0.3 mA, three reference units
xr3a ta3 gnd gnd rppd w=1u l=3.2u $ a third of the reference degeneration
xq3l eb3 ibias tb3 gnd npn13G2 Nx=1 $ 95 uA less the tuning current
xr3b tb3 gnd gnd rppd w=1u l=10u $ 2.6 kohm, large so the injected current subtracts one for one
xm3i tb3 vcp vddh vddh sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of the tuning current into the latch tail emitter
cw_p3 p3 gnd 5f $ wire load estimate
cw_n3 n3 gnd 5f $ wire load estimate

* output buffer
xqo1 outn p3 eo gnd npn13G2 Nx=2 $ buffer pair, Nx=2 for 1 mA
xqo2 outp n3 eo gnd npn13G2 Nx=2 $ buffer pair, Nx=2 for 1 mA
xqot eo ibias to gnd npn13G2 Nx=10 $ 1 mA, ten reference units
xrot to gnd gnd rppd w=2u l=1.79u $ a tenth of the reference degeneration
xrop vddh outp gnd rppd w=2u l=4.36u $ 0.6 kohm, 0.45 V or more into 115 fF up to 2.1 GHz
xron vddh outn gnd rppd w=2u l=4.36u $ 0.6 kohm, 0.45 V or more into 115 fF up to 2.1 GHz

* top band capacitance
xcfp1 p1 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band
xcfn1 n1 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band
xcfp2 p2 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band
xcfn2 n2 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band
xcfp3 p3 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band
xcfn3 n3 gnd cap_cmim w=5.21u l=5.21u $ fixed part of the node capacitance sets the top band

* a high bit opens its switches, so a higher code runs faster
* band bit 0
xcp10 p1 sp10 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsp10 sp10 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn10 n1 sn10 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsn10 sn10 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp20 p2 sp20 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsp20 sp20 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn20 n2 sn20 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsn20 sn20 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp30 p3 sp30 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsp30 sp30 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn30 n3 sn30 cap_cmim w=1.48u l=1.48u $ 3.52 fF
xsn30 sn30 bl0 gnd gnd sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps

* band bit 1
xcp11 p1 sp11 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsp11 sp11 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn11 n1 sn11 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsn11 sn11 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp21 p2 sp21 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsp21 sp21 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn21 n2 sn21 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsn21 sn21 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp31 p3 sp31 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsp31 sp31 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn31 n3 sn31 cap_cmim w=2.11u l=2.11u $ 7.04 fF
xsn31 sn31 bl1 gnd gnd sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps

* band bit 2
xcp12 p1 sp12 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsp12 sp12 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn12 n1 sn12 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsn12 sn12 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp22 p2 sp22 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsp22 sp22 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn22 n2 sn22 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsn22 sn22 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp32 p3 sp32 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsp32 sp32 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn32 n3 sn32 cap_cmim w=3.01u l=3.01u $ 14.1 fF
xsn32 sn32 bl2 gnd gnd sg13_hv_nmos w=3.2u l=0.45u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps

* band bit 3
xcp13 p1 sp13 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsp13 sp13 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn13 n1 sn13 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsn13 sn13 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp23 p2 sp23 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsp23 sp23 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn23 n2 sn23 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsn23 sn23 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp33 p3 sp33 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsp33 sp33 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn33 n3 sn33 cap_cmim w=4.28u l=4.28u $ 28.2 fF
xsn33 sn33 bl3 gnd gnd sg13_hv_nmos w=6.4u l=0.45u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps

* band bit 4
xcp14 p1 sp14 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsp14 sp14 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn14 n1 sn14 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsn14 sn14 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp24 p2 sp24 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsp24 sp24 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn24 n2 sn24 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsn24 sn24 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcp34 p3 sp34 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsp34 sp34 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps
xcn34 n3 sn34 cap_cmim w=6.07u l=6.07u $ 56.3 fF
xsn34 sn34 bl4 gnd gnd sg13_hv_nmos w=12.8u l=0.45u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u $ 0.8 um per 3.5 fF keeps the switch time constant near 4 ps

* vdd detector
xdp vlow vdd vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so it draws under 1 uA while vdd is up
xdn vlow vdd gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wins over the weak pull-up once vdd is up

* level shifter b0
xib0n ib0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xib0p ib0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlb0a bl0 b0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb0b bh0 ib0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb0c bl0 bh0 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb0d bh0 bl0 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb0r bh0 vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* level shifter b1
xib1n ib1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xib1p ib1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlb1a bl1 b1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb1b bh1 ib1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb1c bl1 bh1 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb1d bh1 bl1 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb1r bh1 vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* level shifter b2
xib2n ib2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xib2p ib2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlb2a bl2 b2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb2b bh2 ib2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb2c bl2 bh2 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb2d bh2 bl2 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb2r bh2 vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* level shifter b3
xib3n ib3 b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xib3p ib3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlb3a bl3 b3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb3b bh3 ib3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb3c bl3 bh3 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb3d bh3 bl3 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb3r bh3 vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* level shifter b4
xib4n ib4 b4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xib4p ib4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlb4a bl4 b4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb4b bh4 ib4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlb4c bl4 bh4 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb4d bh4 bl4 vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlb4r bh4 vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* level shifter en
xienn ien en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small inverter for the complement
xienp ien en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter for the complement
xlena enl en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlenb enh ien gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flips the latch from a 1.14 V gate
xlenc enl enh vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlend enh enl vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the 1.2 V side wins
xlenr enh vlow gnd gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces the output low while vdd is low

* port wire loads
cw_vddh vddh gnd 20f $ wire load estimate
cw_vdd vdd gnd 20f $ wire load estimate
cw_vctrl vctrl gnd 10f $ wire load estimate
cw_b0 b0 gnd 10f $ wire load estimate
cw_b1 b1 gnd 10f $ wire load estimate
cw_b2 b2 gnd 10f $ wire load estimate
cw_b3 b3 gnd 10f $ wire load estimate
cw_b4 b4 gnd 10f $ wire load estimate
cw_en en gnd 10f $ wire load estimate
cw_ibias ibias gnd 10f $ wire load estimate
cw_outp outp gnd 15f $ wire load estimate
cw_outn outn gnd 15f $ wire load estimate
.ends
