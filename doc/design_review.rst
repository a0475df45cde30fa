Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and the plan and who worked concrete failing cases through it. A second reading of the plan added the cases R1 to R4. The first transistors were then read as a designer would at a design review (T1 to T12), and the plan changed after them was read once more (DR17 to DR21). Each case below has its fix and the test or run that covers it. A case marked pending has its test in a part that is not built yet, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Kvco / f = 0.11 per volt, 100 uA and 17 kOhm the open loop crosses unity at 1.14 MHz, below the 1.5 MHz minimum.
     - serious
     - Icp 150 uA, R1 20 kOhm, C1 24 pF, C2 0.5 pF including parasitics. Kvco / f at the lock point is held to 0.11 per volt within 15%.
     - ``kvco_rel`` of every band in the vco bench (printed at every corner), and R1 chosen from those figures. The bandwidth and phase margin rows are pending with the model.
   * - DR2
     - A one-sided band search stops one band short at the slow corner and ratio 2, and vctrl rails 0.8% low.
     - serious
     - The search ends with a compare of k and k + 1 and keeps the nearer, so the residual is at most 3.7%.
     - Logic bench case ``band_step_top`` (the nearer-code compare keeps the nearer band) and the planted fault ``logic_farther_code``. The cold start row is met at the typical corner (model bench); slow and fast are pending.
   * - DR3
     - A 0.75 GHz band span at typical misses 0.9 GHz at the fast corner after the kit's R and C spread.
     - serious
     - 32 bands spanning 0.70 to 1.60 GHz at typical, steps of 4.1% at most.
     - ``osc_low``, ``osc_high`` and ``osc_overlap`` at every corner (vco bench).
   * - DR4
     - A one-sided trim search leaves up to 6.3% error against a 10% half-range, a margin of 3.7%.
     - serious
     - The nearer-code compare and a trim target offset for each ratio.
     - Pending: the ilfd bench with the logic's trim search. The logic's trim search already ends with the nearer-code compare and uses TRIM_OFFSET0..2.
   * - DR5
     - Closing with the ring out of lock reverses the loop's sign and runs vctrl to a rail.
     - serious
     - The band residual of DR2 and a ring check before closing.
     - Logic bench cases ``ring_off_centre`` (the ring check moves the trim) and a failing ring check that raises cal_error, and a loop model test of the runaway with the ring trimmed out of range.
   * - DR6
     - The lock detector accepts about 3% frequency error, and a count error of two hangs.
     - serious
     - Lock needs no pulse over 1 ns for 64 cycles and the count within one over 128. A 1024-cycle timeout raises cal_error.
     - Logic bench cases ``false_lock`` and ``stuck_count`` (a count error of exactly two ends in the 1024-cycle timeout).
   * - DR7
     - A ring calibrated at -40 C and run at 125 C moves 16% against a 10% half-range.
     - serious
     - The ring runs from vddr, made by the bias cell with a PTAT-plus-constant slope so the centre moves less than 2%.
     - Drift bench rows ``drift_vctrl`` and ``drift_ring``, met on the schematic. The ring's free-running centre still moves about 6% between -40 and 125 C against the 2% aimed at, which is listed in ``signoff/pending`` (ring_drift).
   * - DR8
     - The six phases are not 60 degrees apart by construction (node levels, injected offset, unequal buffer depth).
     - serious
     - Every node is AC-coupled into a self-biased inverter, true and complement paths have equal depth, the trim bank is spread over the three nodes.
     - Row ``phase_spacing`` with ten mismatch samples at tt and the own row ``phase_spacing_corners`` at slow and fast (phases bench, extracted ring). The worst sample gives 12.81 degrees, so the row is pending with three attempts recorded (phase spacing attempts).
   * - DR9
     - vddh late after the trim search has started makes every count zero.
     - minor
     - ok from the bias cell gates the sequencer, and level shifters rest off.
     - Logic bench case ``ok_late``, and the bias start-up bench in both supply orders.
   * - DR10
     - A SAR never measures its final code, so code 0 is never counted.
     - minor
     - The nearer-code compare counts it.
     - Logic bench cases with the target below band 0, reachable and out of reach.
   * - DR11
     - RATIO = 3 gives tspc_div an undefined ratio.
     - minor
     - The register refuses 3.
     - Logic bench case ``ratio_three`` (3 is refused and the old value reads back).
   * - DR12
     - Switching the selector sends a runt pulse into the fb counter.
     - minor
     - The first window after any change of selector, band or trim is discarded.
     - Logic bench case with runt edges after each selector change.
   * - DR13
     - vctrl preset late and weakly makes the first band decisions at 0.5 to 0.9 V.
     - minor
     - Preset from reset, driven by the pump's buffer.
     - The loop model's cold starts from vctrl at 0 V at every ratio (model bench, met at the typical corner).
   * - DR14
     - fb runs at up to 170 MHz in the band search.
     - minor
     - The flow constrains the fb counter at 170 MHz, and tspc_div works to 1 GHz.
     - Rows ``tspc_div6_1ghz`` to ``tspc_div8_1ghz`` and ``tspc_reset6`` to ``tspc_reset8_1ghz`` at every corner (tspc_div_range bench), and the flow bench's slack rows, with the fb clock at 170 MHz: setup 3.262 ns at slow, hold 0.116 ns at fast (`signoff sim` on commit ad2947a).
   * - DR15
     - The ilfd bench had no real injection source.
     - minor
     - The ilfd and phases benches inject from the vco cell.
     - The ilfd bench locks the ring from the vco cell at the band that covers each rate, and the phases bench at 1.2 GHz. The loop bench injects from the vco cell too.
   * - DR16
     - The closed-loop transistor run was estimated at 26 minutes a corner for 3 us.
     - minor
     - 2 us, a 100 ns slice timed at each corner first, and the two-run form past 30 minutes.
     - Superseded by T6. The loop bench prints ``fits_min``, ``settle_min``, ``ten_min``, ``ngspice_min`` and ``wall_min`` at every corner.
   * - R1
     - At 450 MHz the loop can close with the oscillator pushed outside the ring's locking range, and the detector then keeps pumping up.
     - serious
     - A reset of tspc_div released on a reference edge, so the loop closes near zero phase error, a retry when the count goes wrong, and worst residuals of both signs at all starting phases in the model.
     - tspc_div holds on ``rst`` and gives its first edge a full count after release (rows ``tspc_reset*``). pll_ctrl releases it on a reference edge and enables the detector half a period later, at pump code 1 (DR18). The loop model closes from the widest errors of both signs at ratio 0, and one transistor run closes at ratio 0 outside CI (``make closing``).
   * - R2
     - Oscillator drift with the band code fixed after a cold calibration has no budget and can run vctrl out of its window.
     - serious
     - A drift budget at fixed band and vctrl over temperature and supply, and a bench that keeps the codes found at one temperature extreme and checks lock at the other.
     - Drift bench (``drift_vctrl``, ``drift_ring``), run once at -40 and 125 C at the typical process.
   * - R3
     - Lock detection needs a 1 ns pulse-width measurement that no block provides.
     - serious
     - A transistor pulse-width detector in pfd with a latched output that pll_ctrl synchronises, its threshold measured at every corner.
     - pfd has the output ``wide``. Its threshold is measured at every corner by ``benches/pfd_wide.sp`` (0.38 to 0.47 ns) and at the typical corner by the model bench (0.84 ns with its coarser offset walk), whose fitted value the loop model uses; the two are not reconciled yet.
   * - R4
     - Bias start-up is never simulated, and the cold start budget gives no time to it.
     - serious
     - A transistor bench that ramps the supplies from zero in either order without preset nodes, at every corner and at slow and cold.
     - Rows ``bias_ok_time`` and ``bias_settle_time`` at every corner, and the model's ``ok_s`` from the bias cell at its corner, used in the cold start.
   * - T1
     - At 600 MHz the six gaps are 49.5, 82.2, 46.4, 67.2, 61.9 and 52.8 degrees, 22 degrees worst.
     - serious
     - Keep the ring core and correct the spacing after it: per node an RC duty ramp sliced at its mean, then per phase an equal-weight sum of the phase and its two neighbours through rppd, sliced again.
     - Phases bench at every corner on the extracted ring, its six gaps printed. Schematic 1.5 to 4.8 degrees (ilfd design note); extracted 6.33 at tt, 10.62 at slow and 3.30 at fast, and 12.81 in the worst of ten samples at tt, so ``phase_spacing`` stays pending.
   * - T2
     - The pump delivers 1.9 to 3.7 times its charge near lock, so the crossover lands at 3.2 to 5.9 MHz.
     - serious
     - Level shifters with both edges driven, and the pump gain printed by the model bench.
     - Row ``pump_gain`` (model bench). The stretch is gone, but the gain near lock is 0.82 to 0.84 at the typical corner against 0.85 to 1.15, so the row is pending with four attempts recorded.
   * - T3
     - Kvco / f spans 0.092 to 0.146 per volt, which alone fills the bandwidth window.
     - serious
     - The pump code comes from a table indexed by ratio and band, generated from the vco bench at three corners.
     - ``rtl/pump_table.svh`` from ``tools/pump_table.tcl`` and its tests, logic bench cases at both ends of the table, and the bandwidth row. The table now also makes up for the charge the pump delivers near lock (pump table note). The row is met at every corner: 1.94 to 1.97 MHz at tt, 1.81 to 1.83 at slow and 1.65 to 1.80 at fast (whole CI run of commit 48c242f).
   * - T4
     - Code 0 runs 6% above 600 MHz at slow and code 31 3% below 450 MHz at fast, with little room for drawn wiring.
     - serious
     - A wider trim span, wire loads matching the planned wiring, and the drawn block's own row.
     - Row ``trim_cover`` of the analog configuration (ring bench, extracted): 29.5% at tt, 6.9% at slow and 10.2% at fast. Row ``ilfd_margin_low`` and ``ilfd_margin_high`` on the extracted ring after the logic's trim search: 7.27% or more. The crossings were not run again on the drawn ring.
   * - T5
     - Bias HBTs rest at 1.55 and 1.56 V against a vce_max of 1.6 V.
     - serious
     - hv NMOS followers for vddr and the vbe-over-R stage, and cascodes on the core and start-up devices.
     - Rows ``bias_vce_static`` (at most 1.5 V) and ``bias_vce_transient`` (at most 1.6 V) at every corner, each also at 125 C with 2.625 V (bias start-up bench).
   * - T6
     - The loop bench took 33 minutes at typical and 40 at fast.
     - serious
     - Block decks for the codes, 50 steps a cycle, a shorter start and run, and a settling row.
     - Row ``lock_settle`` at every corner, from the settling run of the two-run form, and the bench times that it prints: 10.8, 10.4 and 12.7 minutes at tt, slow and fast in the whole CI run of commit 3185c4d, with ``minutes = 30``. 50 steps a cycle (16.7 ps) stalled the whole deck at tt, so run T takes 14 ps.
   * - T7
     - The lock figures' tests could not catch a wrong worst or window.
     - serious
     - Unequal errors in both orders, currents that change at the window's edges, and a harness that checks the error text.
     - ``tests/test_split.tcl`` for the two-run loop bench (the settling worst in both orders, run T's worst, count and power, with currents that change at the window's edges), and ``tests/test_lock_figures.tcl`` for the single run that the swap study keeps.
   * - T8
     - The band figures were inline and untested, and a fixed window crashed on a slow band.
     - minor
     - Procedures with known-answer tests, and every run sized from its own band.
     - ``tests/test_vco_bands.tcl``, and the band fault, which now runs to its end at every corner.
   * - T9
     - The oscillator's HBTs run with up to 0.45 V of forward base-collector voltage.
     - minor
     - The worst forward voltage is printed at every corner, and the stage is kept.
     - ``vbc_forward_v`` from the vco bench (0.426, 0.467 and 0.383 V at typical, slow and fast), and the note on saturation.
   * - T10
     - Sign-off decks named this machine's kit path.
     - minor
     - Kit files come through PDK_ROOT.
     - CI on a clean clone.
   * - T11
     - The sign-off loop bench would run behavioural cells.
     - minor
     - The bench refuses any netlist with behavioural or XSPICE elements, and the swap study has its own entry point.
     - ``tests/test_loop.tcl`` on stub netlists, and ``model/swap.tcl``.
   * - T12
     - The ring draws 0.78 mW at vddr but 1.65 mW from vddh, and its frequency against vddr turns over near 1.05 V.
     - minor
     - Both powers in the datasheet, and vddr clear of the turning point at fast and cold.
     - ``ilfd_ring_mw`` from the loop bench (0.77 mW at tt on the extracted ring). The ilfd design note gives 0.671 mA from vddr at tt, 1.68 mW drawn from vddh. The turning point was not measured again after the trim change.
   * - DR17
     - Counting at two vctrl levels could not set the pump code to 10%.
     - serious
     - No count. The band found gives the corner, and a table indexed by ratio and band gives the code, in 12.5 uA steps.
     - As T3. The residual of Icp Kvco against nominal is within 2.8% at every corner's picked band.
   * - DR18
     - Closing at ratio 0 can throw vctrl past the pump's compliance.
     - serious
     - Close at pump code 1 and take the table's code once wide has been low for 8 cycles. The model's pump has its compliance.
     - The logic closes at code 1 (logic bench), and the model bench closes from both ends of the closing range at ratio 0. ``make closing`` closed the transistor loop at ratio 0 from +4.72 ns (typical corner): vctrl stayed within 0.89 to 1.37 V and the error was inside 100 ps 1.3 us after closing. wide was never low for 8 cycles before a switch at cycle 16 or 24, because the 0.45 ns threshold and the overshoot at code 1 keep it high, so the logic would take the table's code only near cycle 80. The model's counter releases one cml_div2 edge early and its wide threshold reads 0.8 ns, so its closing cases differ from the cells. Open, listed as closing in ``signoff/pending``.
   * - DR19
     - Two levels of interpolation leave about 9.4 degrees before detuning and mismatch.
     - serious
     - Duty-cycle correction per node ahead of the interpolators, weights set by resistor ratios instead of edge rates, and the interpolators' mismatch in the budget.
     - As T1. The ten samples spread from 7.00 to 12.81 degrees on the extracted ring at tt.
   * - DR20
     - The benches' estimates came to about 225 core-minutes against 180.
     - serious
     - Mismatch samples at the typical corner alone, the drift bench once, block decks and 50 steps a cycle in the loop bench.
     - The processor time that ``.ci/run`` prints. The two-run loop bench costs 8.4 to 10.7 ngspice minutes a corner on this machine, against about an hour for the single transistor run.
   * - DR21
     - With the gain step the cold start summed to 40.5 us.
     - serious
     - No gain step, 32.3 us with the soft close.
     - Row ``cold_start`` (29.96 to 33.51 us at every ratio and corner, model bench), and the logic bench's cold starts (30.1 us).

The loop bench does not fit its time on the build machine (T6), so the specification's two-run form was planned: a settling run with the oscillator and dividers behavioural and fitted at the corner, and ten reference cycles on transistors alone, started in lock. That plan was read once more by a reviewer with only the specification and the plan. The two-run form now is the loop bench in sign-off (``benches/loop.tcl``), and each finding below names what covers it in that bench.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TS1
     - Agreement against the settling run compares the model with itself wherever the oscillator and dividers are behavioural. An oscillator fit with twice the true Kvco gives 0% while the transistor loop runs at half bandwidth.
     - serious
     - Compare the model with the ten transistor cycles, from the same preset and error.
     - Row ``agreement``: the fitted run starts from run T's phase error and from the vctrl where the fitted oscillator runs at run T's own rate before the detector is enabled, and ``step_error_pct`` compares its curve with run T's. Not built: a fault that scales the fitted Kvco.
   * - TS2
     - A preset from the three-point fit can miss 1.2 GHz by 0.8% (213 ps of drift a reference cycle), which hides the sign of the correction.
     - serious
     - Preset from the transistor oscillator at the band found to 0.02%, and measure the fb period in the slice.
     - The preset comes from the chain deck's loaded oscillator (``preset_vctrl_v``), and run T prints ``ten_preset_offset_ps`` (the start error less the planted 50 ps) and ``ten_start_frequency_ppm`` at every corner in CI.
   * - TS3
     - A planted 200 ps error still reads 72 to 150 ps three cycles later, so the lock figure measures the step.
     - serious
     - Plant about 50 ps.
     - Run T plants 50 ps at every corner (``ten_start_error_ps``), and row ``lock_correction``.
   * - TS4
     - Counting oscillator edges between reference edges while the phase moves by 160 to 190 ps reads 319 or 321 in about a fifth of alignments.
     - serious
     - Count between the fb edges nearest the window's reference edges.
     - ``tests/test_split.tcl``: fb 68 ps late at the window's start and 20 ps at its end gives 320 less 0.0576 cycles, and 1% fast gives 3.1418.
   * - TS5
     - Settling below 100 ps only at cycle 34 at slow matches a crossover near 1 MHz, under the bandwidth row's floor.
     - serious
     - Check the loop gain at slow from the oscillator deck, size the settling run from the model, and fail when the window is not reached.
     - The bandwidth row at slow, met at 1.81 to 1.83 MHz with the pump table that makes up for the delivered charge, and the pump gain row (pending).
   * - TS6
     - The two runs, the block decks and a fault aimed at a lock row come to 194 to 218 core-minutes.
     - serious
     - A timed table of every bench and corner, and both circuit faults aimed at short block benches.
     - The processor time that ``.ci/run`` prints.
   * - TS7
     - The stated costs per cycle and per run disagree by up to 30%.
     - minor
     - Restate every cost from one timed slice per corner.
     - The bench prints ``fits_min``, ``settle_min``, ``ten_min``, ``ngspice_min`` and ``wall_min`` at each corner, and the loop note restates the costs from them.
   * - TS8
     - Restarting the deck after the slice makes the transistor run 460 ns, 33 minutes at typical, and an oscillator that never starts leaves no fb edge.
     - minor
     - One run with stop, alter and resume, and a failure below two fb edges.
     - Run T is one run with stop, alter and resume. A run with no fb edge quits before it writes its wave file, and ``tests/test_split.tcl`` checks that a missing wave file fails. No separate alter-and-resume test deck was written.
   * - TS9
     - Judging the sign by up against dn width fails near zero error with 10 ps of detector skew.
     - minor
     - Judge the sign only where the error is at least 50 ps, or on the net charge.
     - The sign is judged on the phase errors at the detector's inputs, not on the pulse widths: ``correction_ok`` needs the second error closer to zero than the planted start on its own side. ``tests/test_split.tcl`` checks both signs, an error that grows, one thrown past zero and one that ends above its start. The skew case does not arise, since no pulse width is read.
   * - TS10
     - The new measurements have no tests.
     - minor
     - Short tests with synthetic edge lists.
     - ``tests/test_split.tcl`` (62 checks).
   * - TS11
     - Every behavioural fb edge passes an adc_bridge with up to 16.7 ps of jitter, and drives the detector as an ideal edge.
     - minor
     - Cap the step near divider edges and drive the detector through the counter's fitted output.
     - Partly: the fitted run at run T's 14 ps step moved its curve by under 3 ps at every edge (agreement attempt 3), so the cap stays at 200 ps. Open: the detector is still driven through the bridge and a kit buffer, not the counter's fitted output stage.

The phase correction that closed T1 and DR19 was read once more, by a reader who had only the requirements and the changed plan. The cases below are that reading's.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC1
     - A summing node with a time constant of 0.35 of the 600 MHz period weighs the three taps unequally and passes 0.27 of the node-to-node timing pattern, about 5.4 degrees at 2.5% detuning and near 14 with the injected offset and mismatch.
     - serious
     - A time constant of at least 0.8 of the period. The schematic first took about 0.8, but on the drawn ring the slicers' bias loops then limit-cycled, and the final sizes (32 kOhm and 3 um) sit near a quarter of the period.
     - Open. The phases bench on the extracted ring (6.33 degrees at tt, 12.81 in the worst sample); the phase spacing attempts list the next steps.
   * - PC2
     - With the time constant fixed in seconds it falls to 0.21 of the period at 450 MHz at low R and C, where the interpolator stops averaging.
     - moderate
     - A capacitor switched with the ratio, or a time constant long enough at 450 MHz.
     - Not covered: the phases bench runs at 600 MHz alone, and the design note's spacing at 450 and 525 MHz is schematic, before the final sizes.
   * - PC3
     - The resistive interpolation's power is not given; at 5 kOhm the resistors alone would take 1.4 mW.
     - minor
     - Resistors of at least 10 kOhm and the power stated.
     - 32 kOhm in the interpolators. The block drew 1.36 mA from vdd at tt (ilfd design note, schematic, before the final sizes), within the 2 mW of buffers and correction.
   * - PC4
     - The plan's device count is short, and the ring-node slicers had no enable.
     - minor
     - Recount, and an enable on every slicer.
     - Every slicer is one ``ilfd_slicer`` with its footer and pull-up on en, and LVS counts the devices. The ilfd design note gives the enable-low currents (0.6 nA from vddr, 5.7 nA from vdd, schematic).
   * - PC5
     - The added devices lengthen the closed-loop run by about 2.4 minutes at 1.3 us.
     - minor
     - Time the loop bench after the change.
     - The loop bench prints ``ten_min`` and ``wall_min`` at each corner (23.1 min wall at tt on the extracted ring on a loaded machine, ten_min 10.1).

Review of the built loop
------------------------

The landed loop was read once more as at a design review (B1 to B16), and the plan changed after it was read again (C1 to C6). Most fixes belong to parts not built yet, which stand in ``signoff/pending``, those without a row of their own under ``review_built_loop``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The agreement curves are read at different nodes: the fitted run plants and reads on the event nodes ahead of the kit buffers, run T at the detector's inputs, 21.5 ps apart at tt.
     - serious
     - Plant and read every phase error at the detector's inputs, with equal buffer loads on ref and fb.
     - Built. Both runs plant and read at the detector's inputs (loop bench). ``agreement`` at every corner, and the unit case in tests/test_split.tcl in which a fitted curve read ahead of the detector's fb buffer (110 ps) fails it.
   * - B2
     - The fitted run does not start from run T's state: vctrl sags 2.3 mV before the detector's enable, the oscillator rate drifts, and the filter shunts differ.
     - serious
     - Start the fitted run from run T's vctrl, C1 voltage and shunts, with the oscillator's frequency offset fitted from run T's pre-roll.
     - Built. The fitted runs start from run T's vctrl and C1 with a fitted current drawn from vctrl, and the oscillator's frequency offset and lag are fitted in the bench (fitted start note, oscillator lag note). ``agreement`` and ``lock_first_correction`` at every corner.
   * - B3
     - A 50 ps step over ten cycles tests the static offset more than the loop gain.
     - serious
     - Run T plants plus and minus 100 ps side by side, and the agreement is taken on the half-difference of the two curves.
     - Built. ``agreement`` on the half-difference of the two run T signs at every corner, with the half-sums printed as offset and rate.
   * - B4
     - The lock figures would pass a loop that does not lock: count_error counts between fb edges and lock_error_ps is the residual at the first edge.
     - serious
     - Count oscillator cycles between reference edges and judge the ten edges after the planted one.
     - Built. Counts between reference edges, lock rows on the ten edges after the planted one. The recorded detector-off waves (tests/cases/loop) fail ``lock_end``, ``lock_correction``, ``lock_first_correction`` and ``agreement``. ``lock_count`` cannot fail a dead loop at its own rate, which counts 10 N too, so its unit case is a dead loop 0.5% fast (dead detector note).
   * - B5
     - The model's pump gain is fitted 0.08 to 1.05 ns from lock, where the locked loop never works, so the model's bandwidth differs from the locked loop's.
     - serious
     - Fit the small-signal pump gain within 0.1 ns of the zero-charge point and use it in L(s); keep the large-signal curve for acquisition.
     - Model part built: the model bench fits the small-signal gain within 0.1 ns for L(s) and the large-signal curve over 0.3 to 2.2 V, and the pump table corrects the oscillator's gain alone. The pump itself is not linear yet: ``pump_gain`` and ``pump_gain_lock`` (pump bench) stand in ``signoff/pending`` with their figures.
   * - B6
     - The pump's switch nodes follow vctrl and lose about 20% of the charge.
     - serious
     - Cascodes between the arrays and the steering switches, switch gates at bias levels, and an idle buffer that sinks the largest code.
     - Pending. A cascoded pump with bias-level switch gates and a replica was built and measured (pump gain attempts 5 to 11) but not adopted, because its offset and slow spur were worse than the landed pump's. ``pump_mismatch`` is met on the landed pump, and a planted copy with one dn unit doubled fails it (tests/cases/pump_bench). ``pump_gain`` and ``pump_gain_lock`` stand in ``signoff/pending``.
   * - B7
     - The static offset is trimmed by a weakened driver and moves -44 to -51 ps/V.
     - serious
     - Cancel the switch charge by structure and hold up and down equal with a replica.
     - Pending. ``pump_offset`` (pump bench, vctrl 0.6 to 1.8 V at every corner) stands in ``signoff/pending``: 41 to 68 ps on the landed pump, 96 ps or more on the cascoded one (pump gain attempts).
   * - B8
     - The phase spacing error is systematic, from the interpolator slicers, which add 4 to 16 degrees.
     - serious
     - Slice each sum differentially against its complement, with no AC-coupled bias loop.
     - Pending (``phase_spacing`` in ``signoff/pending``): the phases bench with mismatch and ``phase_spacing_corners``.
   * - B9
     - The phases bench reads its window while the chain still settles.
     - serious
     - Settle until the gaps move less than 0.3 degrees over four cycles, then print the worst cycle.
     - Pending (``phase_spacing``, ``review_built_loop``): a unit case on a recorded settling wave.
   * - B10
     - The drawn ring covers 62,089 um2 for 2,091 um2 of MIM, with 1,245 fF of wire on its full-swing nets.
     - serious
     - A compact, symmetric layout with fixed placement, aimed at 10,000 um2.
     - Pending (``review_built_loop``): the drawn area printed by the ring bench under an own row.
   * - B11
     - The analog controls are decoded from a binary state and can glitch when the counter is released.
     - serious
     - Every analog control straight from a flip-flop.
     - Pending (``review_built_loop``): a count of such outputs not driven by a flip-flop on the synthesised netlist, held at 0.
   * - B12
     - The logic draws at least 0.95 mW from its clocks alone, against 0.2 mW.
     - serious
     - Clock gating, loss of lock judged by wide alone once locked, a shorter counter and a tree of small buffers.
     - Pending (``logic_power`` in ``signoff/pending``).
   * - B13
     - Closing at pump code 1 rings, and the logic bench's model does not match the cells at closing.
     - serious
     - Close at a damping code or step after a fixed dwell, and give the models the cells' first-edge rule and wide threshold.
     - Built. pll_ctrl soft-closes at pump code 4; the logic bench's case ``closing_widest_error`` (+4.77 ns, 0.45 ns threshold) locks within closing plus 256 cycles; the model's counter misses the first cml_div2 edge after release and takes the fitted wide threshold. Transistor closing runs at tt and slow are recorded (loop closing note); fast and the early side are not run, so ``closing`` stays in ``signoff/pending``.
   * - B14
     - The locking margins judge node 1 only, over 3.5 cycles of a 10 ns level, so a slow beat reads as locked.
     - serious
     - Judge fbp and ph0 too, over at least 20 ns a level.
     - Pending (``review_built_loop``): the ilfd bench's lock judgement.
   * - B15
     - The noise budget's oscillator sensitivity has 7 points a cycle a stage and drops the sign of slow noise.
     - minor
     - 48 or more kicks a cycle with the stages' symmetry, the sign kept, and convergence shown by doubling.
     - Pending (``review_built_loop``): the noise bench and a recorded doubling target.
   * - B16
     - The stage 3 load is not shown where the two edges of the locking range meet, and trim_cover reads the period while it still grows.
     - minor
     - The load sweep on the extracted ring at the 600 MHz code, each failure classed, and the free period read after it settles.
     - Pending (``review_built_loop``, ``model_ring_window``): ``make lock_sweep`` on the extracted ring and the ring bench.
   * - C1
     - Plants of 100 ps sit on the lock rows' limit, so a loop with its detector off is judged by its drift.
     - serious
     - An own row holds the half-difference at the last edge to at most 30% of the plant.
     - Built. ``lock_end`` at every corner, and the detector-off unit case that fails it.
   * - C2
     - The agreement row passes a transistor loop gain from 0.65 to 1.48 times the model's.
     - serious
     - An own row holds run T's first correction within 10% of the model's.
     - Built. ``lock_first_correction`` at every corner.
   * - C3
     - The closing drives vctrl outside its window at slow whatever the code.
     - serious
     - Fit the large-signal pump curve over 0.4 to 2.0 V and print vctrl's extremes in each cold start.
     - Built. The large-signal pump is fitted over 0.3 to 2.2 V, and each cold start and closing of the model bench prints vctrl's extremes.
   * - C4
     - The CI budget is nearly spent, and the new runs are not costed.
     - serious
     - Each bench keeps a processor-time budget from recorded CI times, benches run within a process cap read from nproc, and the whole run is held to 100 core-minutes.
     - Every bench prints ``processor_min`` and ``.ci/run`` the whole run's time (note on CI processor time). The 100 core-minutes are not met: ``ci_time`` in ``signoff/pending`` (151.1 in the CI run of commit 7e65906, CI processor time attempts).
   * - C5
     - A tailed slicer pair has no common-mode range at 1.14 V.
     - serious
     - A tail-less pseudo-differential slicer or complementary inputs, with a common-mode sweep recorded at -40 and 125 C.
     - Pending (``phase_spacing``, ``review_built_loop``).
   * - C6
     - A gap's mismatch is that of two slicers.
     - minor
     - Size each slicer for 0.7 degrees sigma.
     - Pending (``phase_spacing``): the phases row with mismatch.

Review of the changes made while building the loop linear at lock
-------------------------------------------------------------------

The changes made while the pump, the model and the loop bench were rebuilt (the ring check's extra code, the closing at pump code 4, the pump table on the oscillator gain alone, the two pump fits, the model oscillator's offset and lag, the fitted runs' start state and current, the loop bench's new figures, and the cascoded pump with a doubled reset pulse as proposed) were read by one reader with only the specification and the changed plan. The reader worked the cases by arithmetic and small behavioural scripts of its own, not by circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The doubled reset pulse, with the wide sample 1 ns after the edge, would leave wide high in lock at slow, so the closing would never see 8 wide-low cycles.
     - serious
     - Not adopted: the doubled reset pulse went with the cascoded pump, which was not kept. A later change of the reset pulse must make wide independent of it.
     - The detector keeps its landed reset pulse. The pfd_wide deck would cover a new one.
   * - E2
     - The cascoded pump's offset (398 ps at slow) would put the spur near -32 dBc and move run T off the pump's small-signal point.
     - serious
     - Not adopted. A pump is adopted only with its offset within its own row.
     - ``pump_offset`` and ``ref_spur`` (with its figures at both window ends) at every corner.
   * - E3
     - The model bench's L(s) leaves out the oscillator's lag that the loop bench measures (5.8 to 8.3 ns, a pole at 19 to 28 MHz), which costs 4 to 6 degrees of phase margin.
     - serious
     - The model bench fits the lag from the same vctrl step as the loop bench and takes it as a pole in L(s) and into the model's oscillator.
     - Built. ``bandwidth``, ``phase_margin`` and ``phase_margin_typical`` at every corner with the lag: 56.7 to 58.7 degrees at the three corners (model oscillator lag note).
   * - E4
     - The ring check judges lock at vpre, where the oscillator sits off its lock frequency by the band residual (up to 3.7%), so one extra code can still leave the ring near the edge of its range once the loop has closed.
     - serious
     - Check margin rather than lock, for example at k - m and k + m with m covering the band residual and the closing excursion, or take the middle of the two edge codes.
     - Pending (``ring_check_margin`` in ``signoff/pending``): logic bench cases with the residual at plus and minus 3.7% and the ring at 88 to 99% of its range.
   * - E5
     - At trim 0 or 31 the extra code is skipped without a flag, and a move beyond the ends is not defined.
     - minor
     - Raise cal_error or a status bit at a trim limit, and keep the chosen code away from the ends.
     - Pending (``ring_check_margin``): logic bench cases at 30 to 31 and 1 to 0.
   * - E6
     - Four ring moves plus the extra code take the cold start to about 41.9 us against 40 us.
     - minor
     - Cap the moves or shorten the re-check windows, and put the worst path in the budget.
     - Pending (``ring_check_margin``): a logic bench case with four moves and a model cold start on that path.
   * - E7
     - The agreement rows cannot tell loop gain from oscillator lag: 1.2 times the gain with twice the lag passes both.
     - minor
     - An own row on a phase-sensitive figure (hd(3) or hd(4) against the fitted runs), or the lag measured in run T itself.
     - Pending (``agreement_lag`` in ``signoff/pending``).
   * - E8
     - The fitted current that the fitted runs draw from vctrl (about 80 nA) is worth 12 to 19 ps of static offset and no row sees it.
     - minor
     - Print it as an equivalent offset and find where run T's filter loses it.
     - Pending (``loop_filter_leak`` in ``signoff/pending``).
   * - E9
     - The lift of vctrl quoted for the ring check's extra code (1.20 to 1.61 V in the logic bench's model) is about twice Icp t / C2 at code 4, and the closing is not run at fast or on the early side.
     - minor
     - Derive the lift from the runs, and run the closing at fast and on the early side.
     - Pending (``closing``): transistor closing runs at tt and slow only (loop closing note).
