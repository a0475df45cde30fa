Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the requirements and the plan and who worked concrete failing cases through it. A second reading of the plan added the cases R1 to R4. Each case below has its fix and the test or run that covers it. A case marked pending has its test in a part that is not built yet, and that part stands in ``signoff/pending``.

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
     - The loop bench picks its band the same way (bisection, then the nearer neighbour). The cold start rows and the logic case are pending.
   * - DR3
     - A 0.75 GHz band span at typical misses 0.9 GHz at the fast corner after the kit's R and C spread.
     - serious
     - 32 bands spanning 0.70 to 1.60 GHz at typical, steps of 4.1% at most.
     - ``osc_low``, ``osc_high`` and ``osc_overlap`` at every corner (vco bench).
   * - DR4
     - A one-sided trim search leaves up to 6.3% error against a 10% half-range, a margin of 3.7%.
     - serious
     - The nearer-code compare and a trim target offset for each ratio.
     - Pending: the ilfd bench with the trim search of the logic.
   * - DR5
     - Closing with the ring out of lock reverses the loop's sign and runs vctrl to a rail.
     - serious
     - The band residual of DR2 and a ring check before closing.
     - Pending: logic case with the ring trimmed off centre, and the model's cold start. The loop bench closes from codes picked at the corner.
   * - DR6
     - The lock detector accepts about 3% frequency error, and a count error of two hangs.
     - serious
     - Lock needs no pulse over 1 ns for 64 cycles and the count within one over 128. A 1024-cycle timeout raises cal_error.
     - Pending: logic cases with a false lock and a stuck count.
   * - DR7
     - A ring calibrated at -40 C and run at 125 C moves 16% against a 10% half-range.
     - serious
     - The ring runs from vddr, made by the bias cell with a PTAT-plus-constant slope so the centre moves less than 2%.
     - vddr is supplied by the bias cell in every loop run. Pending: the ring's drift in the ilfd bench and the model case from -40 to 125 C.
   * - DR8
     - The six phases are not 60 degrees apart by construction (node levels, injected offset, unequal buffer depth).
     - serious
     - Every node is AC-coupled into a self-biased inverter, true and complement paths have equal depth, the trim bank is spread over the three nodes.
     - Pending: the phase_spacing row with mismatch (phases bench).
   * - DR9
     - vddh late after the trim search has started makes every count zero.
     - minor
     - ok from the bias cell gates the sequencer, and level shifters rest off.
     - The bias start-up deck ramps the supplies in both orders. Pending: the logic case with ok late.
   * - DR10
     - A SAR never measures its final code, so code 0 is never counted.
     - minor
     - The nearer-code compare counts it.
     - Pending: logic case with the target below code 0.
   * - DR11
     - RATIO = 3 gives tspc_div an undefined ratio.
     - minor
     - The register refuses 3.
     - Pending: logic register case.
   * - DR12
     - Switching the selector sends a runt pulse into the fb counter.
     - minor
     - The first window after any change of selector, band or trim is discarded.
     - Pending: logic case with a runt edge.
   * - DR13
     - vctrl preset late and weakly makes the first band decisions at 0.5 to 0.9 V.
     - minor
     - Preset from reset, driven by the pump's buffer.
     - The loop bench holds pre high from the start and releases it at closing. Pending: the model's cold start from vctrl = 0.
   * - DR14
     - fb runs at up to 170 MHz in the band search.
     - minor
     - The flow constrains the fb counter at 170 MHz, and tspc_div works to 1 GHz.
     - Rows ``tspc_div6_1ghz`` to ``tspc_div8_1ghz`` at every corner (tspc_div_range bench). Pending: the flow's slack rows.
   * - DR15
     - The ilfd bench had no real injection source.
     - minor
     - The ilfd and phases benches inject from the vco cell.
     - The loop bench injects from the vco cell. Pending: the ilfd and phases benches.
   * - DR16
     - The closed-loop transistor run was estimated at 26 minutes a corner for 3 us.
     - minor
     - 2 us, a 100 ns slice timed at each corner first, and the two-run form past 30 minutes.
     - The loop bench prints ``slice_s`` and ``estimate_min`` at every corner before the whole run.
   * - R1
     - At 450 MHz the loop can close with the oscillator pushed outside the ring's locking range, and the detector then keeps pumping up.
     - serious
     - A reset of tspc_div released on a reference edge, so the loop closes near zero phase error, a retry when the count goes wrong, and worst residuals of both signs at all starting phases in the model.
     - Pending: tspc_div has no reset port in this revision, and the model's cold start and logic are not built.
   * - R2
     - Oscillator drift with the band code fixed after a cold calibration has no budget and can run vctrl out of its window.
     - serious
     - A drift budget at fixed band and vctrl over temperature and supply, and a bench that keeps the codes found at one temperature extreme and checks lock at the other.
     - Pending: the drift bench.
   * - R3
     - Lock detection needs a 1 ns pulse-width measurement that no block provides.
     - serious
     - A transistor pulse-width detector in pfd with a latched output that pll_ctrl synchronises, its threshold measured at every corner.
     - Pending: it changes the pfd's ports, which the architecture fixes.
   * - R4
     - Bias start-up is never simulated, and the cold start budget gives no time to it.
     - serious
     - A transistor bench that ramps the supplies from zero in either order without preset nodes, at every corner and at slow and cold.
     - Rows ``bias_ok_time`` and ``bias_settle_time`` at every corner (bias_startup bench, both supply orders, every node from 0 V), and one run each at slow and cold and at fast and hot outside CI. The figures are not yet in the model's cold start.
