# Pump gain near lock

The row `pump_gain` holds the charge that the pump delivers near lock, per second of pulse-width difference, to within 15% of the programmed current. It is judged on the model bench's pump deck (the worst of fb leading and lagging, 0.1 to 1.05 ns from the static offset). The best figure so far is 0.822 at the typical corner (model bench, schematic, `signoff sim signoff/mekringphase.toml model --corner tt` at commit ba36934), so the row is unmet. The gain sets the loop's crossover directly, and at 0.82 the bandwidth still lands at 1.55 MHz, just inside its row.

The charge that goes missing was traced on the schematic (tt, code 11): during a lone pulse vctrl moves by about 0.3 V/ns, the nodes between the current arrays and the steering switches (pu, pd) follow it, and their 100 to 200 fF is charged from the pulse and later returned to the idle node.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | level shifters with both edges driven (`charge_pump_shift`), in place of latches that rose through a 1u pmos | lead and lag slopes 0.86 / 0.86 at tt, 0.89 / 0.89 at slow, 0.84 / 0.82 at fast (code 11); model bench 0.822 / 0.843 at tt | benches/pump_gain.sp through tools/deck.tcl at each corner, commit f2a147d; model bench at tt, commit ba36934 |
| 2 | cascodes between the arrays and the steering switches (56u pmos, 24u nmos, own bias), to cut the capacitance at pu and pd | slopes about 0.9 at tt and slow; up current 0.91 of nominal at 1.8 V, slow, code 15; static offset moving 138 ps over the vctrl window at tt; not kept | scratch runs of benches/pump_gain.sp at tt and slow with adaptive steps, not committed |
| 3 | wider shifter devices (12u pull-down, 6u pull-up, 2u/4u arm inverter, 6u series pair) | centre slope at slow 1.04 to 1.06, at tt 0.83 to 0.94; lead and lag slopes unchanged; not kept | scratch runs of benches/pump_shift.sp and benches/pump_gain.sp at codes 1 and 11, not committed |

The next step is to hold pu and pd at vctrl through the pulse (a replica of the idle buffer on each node, or switches that return them to the idle node only between pulses) rather than to shrink their capacitance, since attempt 2 showed that the capacitance is not the only loss.
