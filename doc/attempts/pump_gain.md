# Pump gain near lock

The pump bench (benches/pump.tcl) judges four rows at every corner, at vctrl 0.6, 1.2 and 1.8 V and at the pump code that the table gives at that corner: `pump_gain` (charge at 1 ns of lead and of lag over the programmed current times the offset from zero charge, 0.85 to 1.15), `pump_gain_lock` (charge per offset from the cycle at zero offset to 0.1 ns either side, 0.9 to 1.1), `pump_mismatch` (up against dn current over 0.6 to 1.8 V, at most 2%) and `pump_offset` (static offset, at most 10 ps). The programmed current is (code + 1) times half the bias cell's icp, measured in each run. After seven attempts on the cascoded pump (5 to 11), `pump_mismatch` is met at every corner and the other three rows are missed. The cell is that of attempt 7, and the landed pump of main misses the same three rows on this bench.

## First pump

Until the cascoded pump, the row was judged on the model bench's pump deck (the worst of fb leading and lagging, 0.1 to 1.05 ns from the static offset), and the best figure was 0.822 at the typical corner (model bench, schematic, `signoff sim signoff/mekringphase.toml model --corner tt` at commit ba36934).

The row `pump_gain` holds the charge that the pump delivers near lock, per second of pulse-width difference, to within 15% of the programmed current. It is judged on the model bench's pump deck (the worst of fb leading and lagging, 0.1 to 1.05 ns from the static offset). The best figure so far is 0.822 at the typical corner (model bench, schematic, `signoff sim signoff/mekringphase.toml model --corner tt` at commit ba36934), so the row is unmet. The gain sets the loop's crossover directly, and at 0.82 the bandwidth still lands at 1.55 MHz, just inside its row.

The charge that goes missing was traced on the schematic (tt, code 11): during a lone pulse vctrl moves by about 0.3 V/ns, the nodes between the current arrays and the steering switches (pu, pd) follow it, and their 100 to 200 fF is charged from the pulse and later returned to the idle node.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | level shifters with both edges driven (`charge_pump_shift`), in place of latches that rose through a 1u pmos | lead and lag slopes 0.86 / 0.86 at tt, 0.89 / 0.89 at slow, 0.84 / 0.82 at fast (code 11); model bench 0.822 / 0.843 at tt | benches/pump_gain.sp through tools/deck.tcl at each corner, commit f2a147d; model bench at tt, commit ba36934 |
| 2 | cascodes between the arrays and the steering switches (56u pmos, 24u nmos, own bias), to cut the capacitance at pu and pd | slopes about 0.9 at tt and slow; up current 0.91 of nominal at 1.8 V, slow, code 15; static offset moving 138 ps over the vctrl window at tt; not kept | scratch runs of benches/pump_gain.sp at tt and slow with adaptive steps, not committed |
| 3 | wider shifter devices (12u pull-down, 6u pull-up, 2u/4u arm inverter, 6u series pair) | centre slope at slow 1.04 to 1.06, at tt 0.83 to 0.94; lead and lag slopes unchanged; not kept | scratch runs of benches/pump_shift.sp and benches/pump_gain.sp at codes 1 and 11, not committed |
| 4 | on gates of the steering pairs held at bias levels (vbu and vbn from diode pairs, 1 pF each), so that the switches are saturated and pu and pd stay put, alone and with wider shifters and a 20u pmos pair | lead and lag slopes 0.95 to 1.01 at tt and 0.86 to 0.99 at slow, centre slope up to 1.26 at slow without the wider shifter, static offset -73 to -96 ps at code 11, no transient operating point at fast; not kept | scratch runs of benches/pump_gain.sp at codes 1 and 11, benches/pump_match.sp and benches/pump_offset.sp through tools/deck.tcl on copies of the cell at commit be54bfe, not committed |

Attempt 4 held the switch nodes still instead of shrinking their capacitance. The on gates of the steering pairs were taken to bias levels instead of the rails. vbu came from two pmos diodes below vddh (0.29, 0.20 and 0.50 V at tt, slow and fast) and vbn from two nmos diodes above ground (1.96, 2.00 and 1.88 V), each fed with about 3 uA and held by 1 pF. Near mid window each switch is then saturated and acts as a cascode, so pu and pd are set by the gate level and not by vctrl. In a DC sweep at tt and code 11 with the gate levels forced by sources, a rise of vctrl from 1.2 to 1.5 V moved pu by 0.11 V with the gate at ground and by 0.04 V with it at 0.35 V. A fall from 1.2 to 0.9 V moved pd by 0.26 V with the gate at vddh and by 0.06 V with it at 1.9 V. Both losses shrink with it, the charge drawn by the node that follows vctrl during the lone pulse and the charge that the other node takes from vctrl when it turns on from the idle level.

The gain figures below are from benches/pump_gain.sp through tools/deck.tcl on copies of the cell at commit be54bfe, at codes 1 and 11 only (schematic, fixed 10 ps step, 218 to 327 s a corner). Version a is the gate bias alone, b adds the shifter devices of attempt 3, c widens the shifter's pull-down to 24u and its pull-up to 8u, and d also widens the pmos steering pair to 20u.

| version | corner | code 1 lead / centre / lag | code 11 lead / centre / lag | offset at 1.2 V, code 1 / 11 |
|---|---|---|---|---|
| a | tt | 0.98 / 1.05 / 1.01 | 0.95 / 1.04 / 0.96 | -68 / -86 ps |
| a | slow | 0.98 / 1.26 / 0.99 | 0.98 / 1.20 / 0.88 | -89 / -77 ps |
| b | tt | 0.98 / 1.00 / 1.00 | 0.95 / 1.02 / 0.96 | -64 / -86 ps |
| b | slow | 0.97 / 1.17 / 0.97 | 0.97 / 1.13 / 0.87 | -92 / -87 ps |
| c | slow | 0.96 / 1.10 / 0.96 | 0.97 / 1.08 / 0.86 | -92 / -96 ps |
| d | tt | 0.97 / 0.95 / 0.99 | 0.95 / 1.00 / 0.97 | +10 / -73 ps |

With the loss gone the lead and lag slopes reach 0.95 to 1.01 at tt. The centre slope rises by about as much, which points to the shifter's stretch that the loss used to hide. At slow the centre slope of versions a and b lies outside the window, and only the wider shifter of version c brings it back in. The lag slope at slow and code 11 stays at 0.86 to 0.88, probably because vbu is lowest there and the up switch leaves saturation as vctrl rises by 0.3 V. The static offset at 1.2 V and code 11 moved at tt from -26 ps to -73 to -86 ps. The likely cause is that the dn switch now turns on only when its gate has come close to vbn, late in the edge, but this was not probed.

benches/pump_offset.sp at tt gave -81, -81 and -90 ps at vctrl 0.7, 1.2 and 1.7 V on version b (310 s) and -71, -69 and -87 ps on version d (230 s). The movement over the window is 9 and 18 ps against 47 ps before, and the pump draws 1.39 mW in both. benches/pump_match.sp on version b found no operating point at tt within 150 s (gmin stepping failed and source stepping did not finish), and version a none within 100 s. On version b it gave 3.1% at slow, where the up current fell to 0.966 of nominal at the top of the window, and 1.6% at fast. Version d gave 1.5% at tt (3.6 s) and at slow (2.5 s), with the up current at 0.996 to 1.001 of nominal at slow. Version d was not run through the gain deck at slow.

At fast the transient operating point of benches/pump_gain.sp failed (timestep too small at node iref) for versions a, b and d, so this attempt has no slope at fast. Without the two 1 pF capacitors an operating point was found, but that pump delivered almost no charge (slopes between -0.08 and 0.32 at fast and at slow), so it was dropped. Codes 8, 10, 13 and 15 were not run. The change was not kept.

What remains of this approach is the operating point at fast with the gate levels in place, the lag slope at slow, which sits close to the lower limit at code 11, and the static offset that the later dn turn-on adds. The shifter's stretch must be removed together with the loss, since the centre slope at slow follows it once the loss is gone.

## Landed pump on the pump bench

The pump of main (ip/charge_pump.spice and ip/pfd.spice of commit 60261d6) was run on the pump bench for a baseline. The cells were copied into an export of commit dd12cf9 together with its build/gds and build/model, and `signoff sim signoff/mekringphase.toml pump --corner C` was run there at each corner (schematic). The bench takes the same codes as for the cascoded pump, because the pump table of commit dd12cf9 was kept.

| corner | vctrl | lock lead / lag | 1 ns lead / lag | offset |
|---|---|---|---|---|
| tt | 0.6 V | 0.807 / 0.825 | 0.679 / 0.712 | 40.9 ps |
| tt | 1.2 V | 0.944 / 1.020 | 0.847 / 0.866 | 2.2 ps |
| tt | 1.8 V | 0.835 / 0.919 | 0.779 / 0.773 | -15.4 ps |
| slow | 0.6 V | 0.907 / 1.015 | 0.696 / 0.801 | 32.0 ps |
| slow | 1.2 V | 1.096 / 1.169 | 0.895 / 0.926 | -6.8 ps |
| slow | 1.8 V | 0.729 / 0.822 | 0.614 / 0.520 | -56.4 ps |
| fast | 0.6 V | 0.762 / 0.658 | 0.638 / 0.625 | 67.7 ps |
| fast | 1.2 V | 0.892 / 0.924 | 0.826 / 0.820 | 23.4 ps |
| fast | 1.8 V | 0.812 / 0.875 | 0.785 / 0.780 | -10.0 ps |

| corner | pump_gain | pump_gain_lock | pump_mismatch | pump_offset | processor time |
|---|---|---|---|---|---|
| tt | 0.679 | 0.807 | 1.456% | 40.9 ps | 3.50 min |
| slow | 0.520 | 0.729 | 1.908% | 56.4 ps | 3.55 min |
| fast | 0.625 | 0.658 | 1.809% | 67.7 ps | 3.20 min |

The landed pump misses the gain rows and the offset row at every corner on this bench, and it meets the mismatch row with little margin. Against attempt 7 of the cascoded pump, the landed pump is closer to the limits in pump_gain at slow, in pump_gain_lock at tt (0.807 against 0.802) and at slow, and in pump_offset at every corner. The cascoded pump is closer in pump_gain at tt and fast, in pump_gain_lock at fast, and in pump_mismatch at every corner.

## Cascoded pump

The pump was redrawn around the review of the built loop. Each unit source and sink has its own cascode, and the code bits gate the unit gates rather than switching in series. The steering switches have their on gates at bias levels (vsu, vsn), so that each conducting switch is saturated and holds pu and pd still while vctrl moves. A replica of one unit of each array meets at a node that an 80 kOhm rppd ties to idle, and an amplifier moves the up gate voltage until no current flows there. The idle buffer's load sources 20 units. The detector's reset pulse was doubled (Detector: reset pulse on the flat part of the pump's width curve). All figures are schematic.

| attempt | what was tried | figures | run |
|---|---|---|---|
| 5 | cascoded arrays, saturated switches with gates between a bias level and the rail and skewed last stages, replica amplifier with 40 kOhm | dead zone at slow: charge slope near lock 0.06 at code 11 and 0.05 at code 15, lead and lag slopes 1.59 and 1.81 at code 11, offset -119 ps; at slow and code 11 the cycle at zero offset gave +14.6 fC and 1 ns of lag 187 fC | benches/pump_gain.sp (codes 11 and 15 only) and a two-cycle scratch deck through tools/deck.tcl at slow, working tree before commit 2a47496 |
| 6 | shifters buffered by two light inverters, last stages between two bias levels (Charge pump: switch drivers of the cascoded pump), reference cascoded (Charge pump: reference without a cascode), reset pulse doubled | tt: pump_gain 0.759, pump_gain_lock 0.823, mismatch 2.36%, offset 86.3 ps; fast: 0.788, 0.864, 2.34%, 93.0 ps; slow: no figure (the charge near lock was not monotonic at 0.6 V after one settling cycle) | `signoff sim signoff/mekringphase.toml pump --corner C` at commit 2a47496, solver sets with 1e8 Ohm shunts |
| 7 | replica resistor 80 kOhm in place of 40 kOhm, two settling cycles, 1e12 Ohm shunts in every solver set | see the table below | same command at commit fabd44d |

Attempt 7 at each level (pump code 10 at tt, 13 at slow, 8 at fast; icp 25.0, 22.7 and 27.7 uA):

| corner | vctrl | lock lead / lag | 1 ns lead / lag | offset |
|---|---|---|---|---|
| tt | 0.6 V | 0.864 / 0.802 | 0.764 / 0.817 | 105.6 ps |
| tt | 1.2 V | 1.013 / 1.020 | 0.974 / 0.962 | 91.1 ps |
| tt | 1.8 V | 0.988 / 0.844 | 0.842 / 0.798 | 81.5 ps |
| slow | 0.6 V | 0.634 / 0.944 | 0.690 / 0.804 | 109.8 ps |
| slow | 1.2 V | 0.875 / 1.030 | 0.897 / 0.938 | 71.7 ps |
| slow | 1.8 V | 0.105 / 1.209 | 0.414 / 0.675 | -398.5 ps |
| fast | 0.6 V | 0.869 / 0.863 | 0.801 / 0.858 | 99.7 ps |
| fast | 1.2 V | 1.292 / 0.848 | 0.979 / 0.972 | 91.5 ps |
| fast | 1.8 V | 0.795 / 1.160 | 0.972 / 0.912 | 86.2 ps |

| corner | pump_gain | pump_gain_lock | pump_mismatch | pump_offset | processor time |
|---|---|---|---|---|---|
| tt | 0.764 | 0.802 | 0.349% | 105.6 ps | 4.58 min |
| slow | 0.414 | 0.105 | 0.244% | 398.5 ps | 4.50 min |
| fast | 0.801 | 1.292 | 0.434% | 99.7 ps | 5.25 min |

The pump draws 1.92 mW at tt, 1.81 mW at slow and 2.05 mW at fast at code 10 with both pairs steered to idle, and 2.08 mW at tt at code 15, including its 25 uA reference (operating point of the cell with an ideal reference at vctrl 1.2 V, scratch deck through tools/deck.tcl at commit a9021a6), against a budget of 1.5 mW. The idle buffer's 250 uA load takes 0.63 mW of it.

At 1.2 V the gains at tt are within 3% of the programmed current on both sides and at both distances, which shows that pu and pd no longer follow vctrl there. At the ends of the window the pulse itself takes vctrl out of the range where the switches stay saturated: 1 ns at 150 uA moves vctrl by about 0.3 V through C2, so a dn pulse from 0.6 V and an up pulse from 1.8 V end near 0.3 V and 2.1 V. At slow and 1.8 V the dn side delivers almost nothing (the cycle with 1 ns of lead gave -39.6 fC against +21.3 fC at zero offset). The cause was not found in the time given.

The offset of 72 to 110 ps is dn charge in excess at every corner and level. With zero-volt sources in series with the two vctrl-side switches (tt, code 11, vctrl 1.2 V, the working tree of attempt 6 with an ideal 25 uA reference), the cycle at zero offset took 150.9 fC through the up switch and 164.3 fC through the dn switch. Changing the dn switch from 96 to 48 um, the dn drivers' last nmos from 16 to 24 um, or both, moved the offset at tt and 1.2 V only from 86 to 82, 78 and 73 ps (scratch staircase through tools/deck.tcl). The excess is therefore not the switches' channel charge, and its source was not found.

A lower vsn and a higher vsu (diodes 2 and 5.4 um wide in place of 1 and 3 um), meant to keep the switches saturated further into the ends of the window, improved the DC match at 0.6 V (0.78% with 40 kOhm, 0.40% with 80 kOhm, tt) but stopped the transient steering at tt (charge at zero offset +60 fC), because the swing left between the gate levels no longer steers the pair fully. It was not kept.

## Rows on a wrong circuit

A copy of the pump at commit fabd44d with the always-on dn sink two units wide (tests/cases/pump_bench/dn_unit_doubled.patch, a deliberate test bug) gave at tt a mismatch of 7.39% against 0.349% on the design, an offset of 194.3 ps against 105.6 ps, pump_gain 0.807 and pump_gain_lock 0.806 (`signoff sim signoff/mekringphase.toml pump --corner tt` in an export of that commit with the patch applied, 4.6 processor minutes). The gain rows and the offset row also fail on the design itself, as the tables above show.

## Where the offset comes from

A probe after the attempts (zero-volt sources in series with all four steering switches, tt, code 11, vctrl 1.2 V, ideal 25 uA reference, the netlist of commit e6ca62c, scratch deck through tools/deck.tcl) found the mechanism. In the cycle at zero offset the dn switch takes 147 to 163 uA while both pulses are on, as it should, but when the drivers take the pulse away the last stages' inputs swing the full 2.4 V and kick the switch gates through the last stages' gate-drain overlap before the stages pull them back. dg_on rises from its level of 1.34 V (vsn) to 1.65 V, pd follows it from 0.51 to 0.77 V, and the charge that pd takes on flows in from vctrl: the dn switch carries 185 to 235 uA for about 0.4 ns. ug_on is kicked down from 1.10 to 0.79 V at the same time, but for a shorter time (a 334 uA peak for about 0.1 ns). The dn side thus takes some 13 fC more than the up side each cycle, which the loop can only cancel with about 90 ps of offset.

## Cascoded pump, attempts 8 to 11

Each attempt was first screened on a scratch staircase: the pump bench's staircase deck at one level and one code (same detector, bias cell, filter, sources, 10 ps step and solver set), fb at zero offset for three to eight cycles, with the charge of every cycle printed (schematic, ngspice at the corner, cells copied from commit dd12cf9 and changed, not committed). Those charges are given below as "charge at zero offset", the last cycle's value unless a sequence is given. The cell of attempt 7 gave -12.8 fC at tt and 1.2 V (code 10), -12.3 fC at slow (code 13) and -10.9 fC at fast (code 8).

| attempt | what was tried | figures | run |
|---|---|---|---|
| 8 | neutralising cap_cmim from each last stage's opposite input to the switch gate (ug_1off to ug_on, ug_1on to ug_off, dg_1off to dg_on, dg_1on to dg_off); kept as one 2 by 2 um cap_cmim (about 6 fF) from dg_1off to dg_on | see the first table below; pump bench: tt 0.776 / 0.830 / 0.349% / 96.2 ps, fast 0.832 / 1.297 / 0.434% / 71.2 ps, slow no figure (the charge fell as fb lagged at 1.8 V); spur bench at slow no figure (-49.1 dBc at the lock point, then the walk at 0.6 V stopped because the charge did not rise as fb lagged) | `signoff sim signoff/mekringphase.toml pump --corner C` and `signoff sim signoff/mekringphase.toml spur --corner slow` in an export of commit dd12cf9 with the changed cell |
| 9 | gate levels made stiff, the legs of vsu, vsn, vhu and vln four times their units (8, 8, 4 and 4) with the diodes widened to match, without the capacitor of attempt 8 (Charge pump: drift of the switch gate levels) | pump bench: tt 0.733 / 0.764 / 0.353% / 112.7 ps, slow 0.549 / 0.662 / 0.244% / 149.4 ps, fast 0.761 / 1.283 / 0.450% / 102.5 ps; 2.46 mW at tt; spur bench at slow no figure (-44.2 dBc at the lock point, then the charge at 0.6 V did not cross zero within the 150 ps walk) | same commands |
| 10 | gate level legs twice their units (4, 4, 2 and 2), diodes widened to match | pump bench: tt 0.744 / 0.773 / 0.353% / 111.6 ps, slow 0.536 / 0.644 / 0.244% / 140.1 ps, fast 0.771 / 1.284 / 0.445% / 101.0 ps; 2.06 mW at tt; spur bench at slow no figure (-45.1 dBc at the lock point, then the charge at 0.6 V did not cross zero within the 150 ps walk) | same commands |
| 11 | cap_cmim of about 10 and 20 fF from the up shifter's output (lu_ob) to ground, meant to lengthen the up pulse by slowing its driven end more than its start | charge at zero offset at tt, 1.2 V, code 10: -12.7 and -13.1 fC against -12.8 fC, so no effect; not kept | scratch staircase at tt |

The figures of the pump bench are given as pump_gain / pump_gain_lock / pump_mismatch / pump_offset.

Attempt 8 at tt, 1.2 V, code 10 (scratch staircase):

| capacitors | size | charge at zero offset |
|---|---|---|
| all four | 3 um | +6.0 fC |
| all four | 4.5 um | +4.3 fC |
| all four | 6 um | -6.6 fC |
| dn pair only | 4.5 um | -2.7 fC |
| dn pair only | 5.5 um | -8.5 fC |
| up pair only | 4.5 um | -5.5 fC |
| dg_1off to dg_on only | 4.5 um | +19.0 fC |
| dg_1off to dg_on only | 2.6 um | +4.5 fC |

The charge does not follow the capacitance monotonically, and it moves with the corner. The dn pair at 4.5 um gave -2.7 fC at tt, +11.8 fC at slow and -8.9 fC at fast, and the single capacitor at 2.6 um gave +4.5, +9.7 and +2.8 fC. On the pump bench the 2 um capacitor brought the offset at 1.2 V from 91.1 to 11.8 ps at tt, from 71.7 to -16.2 ps at slow and from 91.5 to 6.0 ps at fast. At 0.6 V it moved the offset only from 105.6 to 96.2 ps at tt and from 99.7 to 71.2 ps at fast, probably because the dn switch is in triode there (see the probe below), so the kick on its gate no longer moves pd. At 1.8 V and tt it overshot to -21.7 ps. At slow and 1.8 V the bench stopped, and a scratch staircase showed the charge rising cycle after cycle, which led to the drift described in the note. The capacitor's effect depends on vctrl as much as on the corner, so it cannot hold the offset within 10 ps over the window, and it was not kept.

Attempts 9 and 10 removed the drift. At slow and 1.8 V the charge at zero offset settled at +1.5 fC (attempt 9) and +5.9 fC (attempt 10) without the capacitor, and at +17.2 fC with the capacitor and four times the units, so the two were not combined. The bench then finds figures at slow, but the gain at the ends of the window and the offset at 0.6 V got worse at tt, and neither attempt was kept. A probe with zero-volt sources in series with the vctrl-side switches (tt, 0.6 V, code 10, scratch staircase, fourth cycle) found 138.8 fC through the up switch and 151.3 fC through the dn switch. The dn switch conducted about 0.1 ns longer than the up switch at the end of the pulse (6.8 fC), and it leaked 2.7 fC between pulses while its gate settled to vln. pd sat at 0.52 V against a vctrl of 0.58 V, so the dn switch works in triode at the bottom of the window. A lower vsn would take pd further into the dn cascodes' headroom, and a 1 ns dn pulse takes vctrl some 0.3 V lower still. The switches therefore cannot stay saturated over a 1 ns pulse at 0.6 V (and at 1.8 V at slow, where vddh is 2.375 V) with the array, the cascode and the switch in series, so gate levels that follow the corner were not built. The cascodes' source nodes were not probed.

## Pump power

The pump draws 1.86 mW at tt, 1.73 mW at slow and 1.98 mW at fast at code 10, and 2.02 mW at tt at code 15, with both pairs steered to idle and its 25 uA reference (operating point of the cell alone at vctrl 1.2 V with an ideal reference, scratch deck, schematic, cell of commit dd12cf9). In this deck the ideal reference draws its 25 uA from vddh, so it is counted once. The 1.92 mW given above for attempt 7 is 0.06 mW higher, about the reference's own 62 uW, and that deck was not kept. From the unit counts at tt and code 10, the idle buffer's load takes about 0.63 mW, the two amplifiers about 0.4 mW, the array current that idles through the buffer about 0.34 mW, the six gate and cascode levels about 0.25 mW, and the reference and its copies the rest. An idle buffer load of 17 units in place of 20 drew 1.92 mW at code 15 (0.10 mW less), but at code 10 the operating point settled in a state that drew 6.8 mW, so it was not kept. The budget of 1.5 mW cannot be met while the buffer sinks a fixed load larger than the largest code's current. A buffer with a push-pull output, whose standing current is set apart from its load, is what remains, and it was not tried.

## Cascoded pump against the landed pump

The cascoded pump was to replace the landed one only if, at every corner, it was at least as good on each pump row, kept ref_spur met with a figure at every corner, and had a static offset within about 30 ps. That does not hold for any attempt. The landed pump keeps a smaller offset at every corner and meets ref_spur with a figure at every corner on this branch's spur bench, while the cascoded pump has no spur figure at slow in any version and an offset of 96 ps or more at tt. The cascoded pump is closer to the window in pump_gain at tt and fast (and at slow in attempts 9 and 10), in pump_gain_lock at fast and in pump_mismatch everywhere. The landed pump is closer in pump_gain_lock at tt and slow.

| pump | corner | pump_gain | pump_gain_lock | pump_mismatch | pump_offset | ref_spur |
|---|---|---|---|---|---|---|
| landed (main) | tt | 0.679 | 0.807 | 1.456% | 40.9 ps | -82.56 dBc |
| landed (main) | slow | 0.520 | 0.729 | 1.908% | 56.4 ps | -63.76 dBc |
| landed (main) | fast | 0.625 | 0.658 | 1.809% | 67.7 ps | -72.01 dBc |
| cascoded, attempt 7 | tt | 0.764 | 0.802 | 0.349% | 105.6 ps | -47.76 dBc |
| cascoded, attempt 7 | slow | 0.414 | 0.105 | 0.244% | 398.5 ps | no figure |
| cascoded, attempt 7 | fast | 0.801 | 1.292 | 0.434% | 99.7 ps | -46.78 dBc |
| cascoded, attempt 9 | tt | 0.733 | 0.764 | 0.353% | 112.7 ps | |
| cascoded, attempt 9 | slow | 0.549 | 0.662 | 0.244% | 149.4 ps | no figure |
| cascoded, attempt 9 | fast | 0.761 | 1.283 | 0.450% | 102.5 ps | |
| cascoded, attempt 10 | tt | 0.744 | 0.773 | 0.353% | 111.6 ps | |
| cascoded, attempt 10 | slow | 0.536 | 0.644 | 0.244% | 140.1 ps | no figure |
| cascoded, attempt 10 | fast | 0.771 | 1.284 | 0.445% | 101.0 ps | |

All figures are schematic, from `signoff sim signoff/mekringphase.toml pump --corner C` (landed pump in an export of commit dd12cf9 with main's two cells, cascoded pump at commit fabd44d and in exports of commit dd12cf9 with the changed cell). The landed pump's spur figures come from `signoff sim signoff/mekringphase.toml spur --corner C` in the same export, those of attempt 7 at tt and fast from the spur note (Reference spur at the ends of the vctrl window), and attempts 9 and 10 were run at slow alone. An empty cell was not run.

| landed pump, spur bench | ref_spur_dbc (lock) | ref_spur_low_dbc (0.6 V) | ref_spur_high_dbc (1.8 V) | zero-charge points | processor time |
|---|---|---|---|---|---|
| tt | -82.56 | -60.72 | -57.36 | 0.8, 39.6, -13.7 ps | 5.20 min |
| slow | -63.76 | -60.37 | -51.78 | -12.0, 29.5, -45.3 ps | 5.45 min |
| fast | -72.01 | -60.82 | -60.39 | 19.4, 66.7, -8.2 ps | 6.80 min |

## Cascoded pump, not tried yet

- Last stages whose inputs swing no further than their outputs, so that the switch gates are not kicked past their levels when a pulse ends. The neutralising capacitor of attempt 8 took the kick out at 1.2 V only.
- A follower on each gate level rail, in place of the wider diode legs of attempts 9 and 10.
- An idle buffer with a push-pull output, to bring the power towards 1.5 mW.
