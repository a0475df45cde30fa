# ilfd: injection-locked divider ring

## Design

The divider is a three-stage single-ended ring on sg13_lv, supplied from vddr. Stage 1 is a PMOS driven by node 3 against an NMOS whose gate is the injection gate. That gate rests at vinj through an rppd resistor, so the NMOS mirrors the bias cell's 40 uA replica, and the oscillator's injp reaches it through a cap_cmim. Stage 2 is an NMOS driven by node 1 with a small PMOS load in triode. Stage 3 is an NMOS driven by node 2 with an rppd load, sized where the gain-limited and phase-limited upper edges of the locking range meet (Frequency Division, section 7.7). The nodes settle at unequal DC levels, and the swings shrink as the injected rate rises, which widens the locking range (Frequency Division, section 7.6). injn drives the same coupling capacitor and bias resistor into a dummy gate, so the oscillator sees a balanced load.

Each node carries a fixed cap_cmim and one third of a 5-bit binary cap_cmim bank (t0 LSB to t4 MSB), each bit switched to gnd by an lv NMOS scaled with the bit. The schematic carries 15 fF of estimated wire on each ring node, for about 100 um of metal2 and metal3 from the core to its capacitor column and along it at 0.11 fF/um (the kit's extraction rules for a 0.2 um wire with one neighbour) and 2 fF of via stacks.

Every slicer in the block is one `ilfd_slicer`, an inverter with an AC-coupled input biased through rppd from a full-swing node of the opposite sign. The feedback resistor is split in two with a cap_cmim to ground between the halves, so little of the square wave reaches the input. Each node feeds one `ilfd_node` chain. A slicer on the node (14 fF coupling) slices it near its mean. Its square wave drives an rppd into a cap_cmim, an RC integrator of about a quarter of the 600 MHz period with its load. A ramp made from a square wave crosses its own mean in the middle of each high and low interval, so a second slicer on the ramp, biased from the first inverter of the true path, gives 50 % duty whatever the duty of the node, with its edges at the node's mean timing. One inverter restores full swing, and a true path of two inverters and a complement path of a pass gate and an inverter follow, with cross-coupled inverters between them. Each chain carries a feedback inverter pair on the node slicer's output, ahead of the duty correction (fbp by one inverter, fbn by a second one from fbp). It drives fbp and fbn on node 3 and is a dummy on nodes 1 and 2.

Six `ilfd_interpolator` stages give the phases. Each re-drives its own phase as a tap (a NOR with enb) and sums three taps, its own and its two neighbours, through equal rppd into a cap_cmim. After the duty correction the error left is the node-to-node pattern of mean timing, which repeats every third phase, and equal weights on three neighbours cancel it because 1 + 2 cos 120 deg = 0. The weights are resistor ratios, so they do not depend on edge rates. The summing node feeds a slicer, biased from the second of two restoring inverters, and the phase driver.

en low stops the ring with node 1 and node 2 at gnd and node 3 at vddr, holds every slicer output high and every tap low, so no resistor carries current. All six phases and fbp then rest low and fbn high.

| device | size | reason |
|---|---|---|
| stage 1 PMOS | 7.5 / 0.13 um | lifts node 1 against the injection device |
| injection NMOS | 4.5 / 0.13 um | 4.5 times the vinj replica |
| stage 2 NMOS, PMOS load | 7.5 / 0.13, 1.5 / 0.13 um | vddr-driven edges set the frequency |
| stage 3 NMOS, rppd load | 7.5 / 0.13 um, 0.75 x 6 um (2.1 kOhm) | load sweep optimum |
| injection coupling, gate bias | cap_cmim 8 x 8 um (97 fF), rppd 0.5 x 40 um (21 kOhm) | |
| fixed node cap | cap_cmim 8.3 x 8.3 um (about 105 fF) | top of the trim range |
| trim bits 0 to 4, each node | cap_cmim 2.42, 3.44, 4.89, 6.93, 9.83 um square (about 9 to 146 fF) | |
| trim switches | 0.35, 0.6, 1.2, 2.4, 4.8 um | |
| node slicer coupling | cap_cmim 3 x 3 um | light node load |
| duty ramp | rppd 0.5 x 9 um (5 kOhm), cap_cmim 6 x 6 um, coupling 8.2 x 8.2 um | ramp large enough for the slicer bias loop |
| interpolator | 3 x rppd 0.5 x 15 um with 3 bends (about 32 kOhm), cap_cmim 3 x 3 um, coupling 8.2 x 8.2 um | ramp large enough for the slicer bias loop |
| slicer | 3 / 2 um at 0.13 um, footer 4 um | trip-point mismatch and bias loop speed |
| slicer feedback | 2 x rppd 0.5 x 60 um with 1 bend (about 62 kOhm each), cap_cmim 5.8 x 5.8 um between them | |
| tap NOR | 4 / 2 um, enb devices 4 / 0.5 um | well below the 20 kOhm load |
| phase drivers | 2 / 4 um, 2 fingers | buf_4 input and 50 fF |

## Results

All figures come from the schematic with estimated wire loads, with the netlist of commit ace26aa unless a table says otherwise. The slicers, duty ramp and interpolator sizes above are those of commit 21ef50a, and their effect on the drawn ring is given in "ilfd: slicer bias loops on the drawn ring". The injection stands in for the HBT CML oscillator with a differential sine at 2.3 V mean and 0.2 V or 0.3 V amplitude (0.4 V or 0.6 V single-ended swing) through 300 Ohm. vinj comes from 40 uA into a 1 / 0.13 um diode NMOS, and each phase drives an sg13g2_buf_4 input and 50 fF, each feedback output 30 fF.

### Trim range

Free-running frequency with the injection at its DC bias, vddr at the bias cell's operating point with a 0.66 mA load (1.109 V at typical, 1.146 V at slow, 1.080 V at fast, 1.136 V at fasthot, 1.085 V at slowcold), measured at node 3, fbp and ph2, which agree. Schematic with the 15 fF node wire loads, plain decks of the form of `benches/ilfd_trim_codes.sp` run outside CI with the corner libraries (commit ace26aa; the crossings ran with the first node slicer of commit 0bc1881, whose code 0 at typical and slow is within 0.3 % of the present one).

| corner | vddr | code 0 | code 31 | room at 600 MHz | room at 450 MHz |
|---|---|---|---|---|---|
| typical, 27 C | 1.109 V | 822.5 MHz | 313.3 MHz | 37 % | 30 % |
| slow, 125 C | 1.146 V | 664.7 MHz | 251.4 MHz (commit 55ff46b) | 10.8 % | 44 % |
| fast, -40 C | 1.080 V | 1022.0 MHz | 400.7 MHz | 70 % | 11.0 % |
| fasthot, 125 C, 1.14 V | 1.136 V | 978.5 MHz | 390.3 MHz | 63 % | 13.3 % |
| slowcold, -40 C, 1.14 V | 1.085 V | 704.7 MHz | 277.9 MHz | 17.5 % | 38 % |

Room is code 0 over 600 MHz less one, and one less code 31 over 450 MHz. The aim is about 10 % on the schematic so that the drawn ring keeps the 5 % of the trim_cover row. A step is about 4.6 % at the top of the range and 2.1 % at the bottom. The codes used for the spacing runs, with their free-running frequencies, are:

| corner | 600 MHz | 525 MHz | 450 MHz |
|---|---|---|---|
| typical | 8 (585.5 MHz) | 11 (527.4 MHz) | 16 (450.1 MHz) |
| slow | 2 (606.2 MHz) | 5 (531.7 MHz) | 10 (439.4 MHz) |
| fast | 15 (589.2 MHz) | 19 (527.0 MHz) | 26 (445.3 MHz) |

### Locking range

Measured with the earlier trim bank (8.87 um fixed cap, 5 fF node wire) and not rerun since. `benches/ilfd_lock_sweep.sp` (now at codes 16, 11 and 8), typical, offsets of the injected rate from twice the free-running frequency of the code. A rate is locked when two 20-cycle windows of ph2 after 100 ns both run at half the injected rate within 2e-5.

| rate | code | 0.4 V swing, low | 0.4 V swing, high | 0.6 V swing, low | 0.6 V swing, high |
|---|---|---|---|---|---|
| 600 MHz | 8 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |
| 525 MHz | 12 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |
| 450 MHz | 18 | -15 % (not -20 %) | +30 % or more | -30 % or more | +30 % (not +40 %) |

At 0.4 V a narrow window near -25 % also divides at some codes, separated from the main range by an unlocked point at -20 %. It is not counted.

### Drift and the vddr slope

Measured with the earlier trim bank and not rerun since. `benches/ilfd_drift.sp`, code 8, typical process, injection at its DC bias, 40 uA into the vinj replica at every temperature.

| temperature | vddr | free running |
|---|---|---|
| -40 C | 1.000 / 1.030 / 1.060 / 1.100 V | 607.1 / 590.3 / 585.3 / 607.7 MHz |
| 27 C | 1.000 / 1.050 / 1.100 / 1.150 / 1.200 V | 579.9 / 568.3 / 594.0 / 621.7 / 642.6 MHz |
| 125 C | 1.100 / 1.150 / 1.200 / 1.250 V | 579.6 / 598.9 / 613.0 / 622.3 MHz |

At a fixed 1.1 V the ring moves -0.029 %/K. Around 1.1 V at 27 C it moves +90 %/V. A vddr of 1.1 V at 27 C with a slope of +0.37 mV/K (1.075 V at -40 C, 1.136 V at 125 C) holds the centre within 0.8 % peak to peak over -40, -10, 27, 60 and 125 C (591.4, 590.6, 594.0, 595.1 and 594.1 MHz). Below about 1.06 V the frequency stops falling with vddr, so vddr must stay above 1.06 V at every corner.

### Phase spacing

Worst gap error over the six gaps between rising mid-supply crossings of ph0 to ph5 in lock, 0.4 V injected swing, the codes of the trim table, vddr at the bias cell's value, rising crossings averaged over the first and fourth cycle after 140 ns. The injection runs at the rate itself and at twice the code's free-running frequency 2.5 % either side (the detuning that the trim search can leave). Schematic, commit ace26aa, plain decks of the form of `benches/ilfd_phase_spacing.sp` run outside CI with the corner libraries.

| corner | rate | code | at the rate | free -2.5 % | free +2.5 % |
|---|---|---|---|---|---|
| typical | 600 MHz | 8 | 2.44 | 1.73 | 2.43 |
| typical | 525 MHz | 11 | 1.55 | 1.37 | 1.95 |
| typical | 450 MHz | 16 | 1.84 | 1.65 | 2.02 |
| slow | 600 MHz | 2 | 1.69 | 1.48 | 2.15 |
| slow | 525 MHz | 5 | 1.52 | 1.36 | 1.87 |
| slow | 450 MHz | 10 | 1.41 | 0.95 | 1.42 |
| fast | 600 MHz | 15 | 2.35 | 2.01 | 2.46 |
| fast | 525 MHz | 19 | 2.39 | 2.20 | 2.59 |
| fast | 450 MHz | 26 | 2.71 | 2.29 | 2.86 |

All figures are in degrees. Without the correction the same bench gave 22.1 degrees at typical and 600 MHz. At typical, code 8, the ring stays locked from 15 % below to 15 % above twice its free-running frequency, with 1.2 to 3.4 degrees over that span (commit 55ff46b).

With the kit's MOS, rppd and cap_cmim mismatch (the _mismatch sections of its corner libraries, `.option seed` 1 to 10), typical, code 8 at 1.2 GHz:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst gap error, degrees | 2.57 | 3.80 | 2.13 | 3.55 | 2.65 | 4.79 | 4.08 | 3.45 | 4.03 | 3.26 |

With the slow corner's mismatch libraries, seeds 3 and 9 gave 2.75 and 6.76 degrees (code 2 at 1.2 GHz, commit 55ff46b for seed 3 and ace26aa for seed 9).

### Power

In lock at 600 MHz, code 8, typical, 0.4 V swing (commit ace26aa): the ring draws 0.671 mA from vddr, which is 0.74 mW at 1.109 V, and 1.68 mW from vddh because the bias cell's follower passes the ring current from 2.5 V. At slow and fast the ring draws 0.602 and 0.784 mA. The block draws 1.36 mA from vdd (1.63 mW for the slicers, duty correction, interpolation and drivers), after taking off the six lane loads' 0.090 mA, which `benches/ilfd_phase_spacing.sp` measures on their own supply. With en low the block draws 0.6 nA from vddr and 5.7 nA from vdd, including one lane load's buf_4 (typical, operating point).
