# loop: behavioural loop and block swaps

The loop was first closed on behavioural cells (`model/cells/`, with the Verilog-A oscillator in `model/vco_phase.va`) and then one block at a time was swapped for its transistor netlist, with the loop bench run after each swap (`make swap`, typical corner). The order was loop_filter, charge_pump, pfd, tspc_div, cml_div2, bias, ilfd and vco.

| step | blocks on transistors | worst phase error, last ten cycles | run |
|---|---|---|---|
| 0 | none | 11.8 ps | swap study, typical, before the pump fix |
| 1 | loop_filter | 11.7 ps | same |
| 2 | + charge_pump | 30.0 ps | same |
| 3 | + pfd | 110.4 ps | same |
| 8 | every block | 131.7 ps | loop bench, typical, before the pump fix |

Frequency lock held at every step (count error below 0.01 cycles over ten reference cycles). Two swaps broke the loop row. With the transistor detector and pump the loop settled with fb leading the reference by more than 100 ps, which was the pump's static offset (pump static offset note). With every block on transistors the whole deck first had no operating point (loop operating point note). Both were fixed at the cause, and the figures of the fixed loop are in the datasheet. The steps after 3 of the first swap study were not completed, because the study was stopped to rerun the fixed pump.
