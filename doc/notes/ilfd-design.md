# ilfd: injection-locked divider ring

## Design

The divider is a three-stage single-ended ring on sg13_lv, supplied from vddr. Stage 1 is a PMOS driven by node 3 against an NMOS whose gate is the injection gate. That gate rests at vinj through an rppd resistor, so the NMOS mirrors the bias cell's 40 uA replica, and the oscillator's injp reaches it through a cap_cmim. Stage 2 is an NMOS driven by node 1 with a small PMOS load in triode. Stage 3 is an NMOS driven by node 2 with an rppd load, sized where the gain-limited and phase-limited upper edges of the locking range meet (Frequency Division, section 7.7). The nodes settle at unequal DC levels, and the swings shrink as the injected rate rises, which widens the locking range (Frequency Division, section 7.6). injn drives the same coupling capacitor and bias resistor into a dummy gate, so the oscillator sees a balanced load.

Each node carries a fixed cap_cmim and one third of a 5-bit binary cap_cmim bank (t0 LSB to t4 MSB), each bit switched to gnd by an lv NMOS scaled with the bit. Each node is AC-coupled into a self-biased slicer (a NAND with en, its output fed back to its input through rppd), so it slices at the node's own mean. A true path of three inverters and a complement path of a pass gate and two inverters follow, with weak cross-coupled inverters between their middle nodes. fbp and fbn are tapped from node 3's pair, and nodes 1 and 2 carry the same inverters as dummies. en low turns off the stage 2 load and parks node 2 low, so the ring stops with node 1 and node 2 at gnd and node 3 at vddr, and the slicers go high, so ph0, ph2, ph4 and fbp rest low and ph1, ph3, ph5 and fbn rest high.

| device | size | reason |
|---|---|---|
| stage 1 PMOS | 7.5 / 0.13 um | lifts node 1 against the injection device |
| injection NMOS | 4.5 / 0.13 um | 4.5 times the vinj replica |
| stage 2 NMOS, PMOS load | 7.5 / 0.13, 1.5 / 0.13 um | vddr-driven edges set the frequency |
| stage 3 NMOS, rppd load | 7.5 / 0.13 um, 0.75 x 6 um (2.1 kOhm) | load sweep optimum |
| injection coupling, gate bias | cap_cmim 8 x 8 um (97 fF), rppd 0.5 x 40 um (21 kOhm) | |
| fixed node cap | cap_cmim 8.87 x 8.87 um (about 120 fF) | top of the trim range |
| trim bits 0 to 4, each node | cap_cmim 2.23, 3.17, 4.53, 6.43, 9.09 um square (about 7.8 to 125 fF) | |
| trim switches | 0.35, 0.6, 1.2, 2.4, 4.8 um | |
| slicer coupling, feedback | cap_cmim 4.5 x 4.5 um, rppd 0.5 x 60 um with 3 bends (about 125 kOhm) | |
| phase drivers | 2 / 4 um, 2 fingers | buf_4 input and 50 fF |

## Results

All figures come from the schematic with estimated wire loads. The injection stands in for the HBT CML oscillator with a differential sine at 2.3 V mean and 0.2 V or 0.3 V amplitude (0.4 V or 0.6 V single-ended swing) through 300 Ohm. vinj comes from 40 uA into a 1 / 0.13 um diode NMOS, and each phase drives an sg13g2_buf_4 input and 50 fF, each feedback output 30 fF.

### Trim range

Free-running frequency with the injection at its DC bias (`benches/ilfd_trim_codes.sp` at typical, and the same testbench with the slow and fast corner libraries at codes 0 and 31). vddr follows the slope below (1.136 V at slow, 125 C, and 1.075 V at fast, -40 C).

| corner | vddr | code 0 | code 31 |
|---|---|---|---|
| typical, 27 C | 1.100 V | 794 MHz | 339 MHz |
| slow, 125 C | 1.136 V | 638 MHz | 269 MHz |
| fast, -40 C | 1.075 V | 998 MHz | 436 MHz |

At typical the nearest codes are 8 (594.0 MHz, 1.0 % below 600 MHz), 12 (526.3 MHz, 0.3 % above 525 MHz) and 18 (449.1 MHz, 0.2 % below 450 MHz). A step is 3.1 to 4.2 % of the frequency. The fast corner reaches 450 MHz with 3 % to spare and the slow corner reaches 600 MHz with 6 %.

### Locking range

`benches/ilfd_lock_sweep.sp`, typical, offsets of the injected rate from twice the free-running frequency of the code. A rate is locked when two 20-cycle windows of ph2 after 100 ns both run at half the injected rate within 2e-5.

| rate | code | 0.4 V swing, low | 0.4 V swing, high | 0.6 V swing, low | 0.6 V swing, high |
|---|---|---|---|---|---|
| 600 MHz | 8 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |
| 525 MHz | 12 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |
| 450 MHz | 18 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |

At 0.4 V a narrow window near -25 % also divides at some codes, separated from the main range by an unlocked point at -20 %. It is not counted.

### Drift and the vddr slope

`benches/ilfd_drift.sp`, code 8, typical process, injection at its DC bias, 40 uA into the vinj replica at every temperature.

| temperature | vddr | free running |
|---|---|---|
| -40 C | 1.000 / 1.030 / 1.060 / 1.100 V | 607.1 / 590.3 / 585.3 / 607.7 MHz |
| 27 C | 1.000 / 1.050 / 1.100 / 1.150 / 1.200 V | 579.9 / 568.3 / 594.0 / 621.7 / 642.6 MHz |
| 125 C | 1.100 / 1.150 / 1.200 / 1.250 V | 579.6 / 598.9 / 613.0 / 622.3 MHz |

At a fixed 1.1 V the ring moves -0.029 %/K. Around 1.1 V at 27 C it moves +90 %/V. A vddr of 1.1 V at 27 C with a slope of +0.37 mV/K (1.075 V at -40 C, 1.136 V at 125 C) holds the centre within 0.8 % peak to peak over -40, -10, 27, 60 and 125 C (591.4, 590.6, 594.0, 595.1 and 594.1 MHz). Below about 1.06 V the frequency stops falling with vddr, so vddr must stay above 1.06 V at every corner.

### Power and phases at 600 MHz

In lock at 1.2 GHz injection, code 8, typical: the ring draws 0.66 mA from vddr (0.73 mW at 1.1 V) with a 0.4 V swing and 0.67 mA with 0.6 V. The buffers draw 0.70 mA from vdd (0.84 mW). With en low both currents are below 5 nA.

The worst gap between adjacent phases is 22.1 degrees from 60 at 0.4 V swing and 23.1 degrees at 0.6 V (`benches/ilfd_phase_spacing.sp`), which misses the specification. The cause is described in the phase spacing note.
