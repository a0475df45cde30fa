# tspc_div: output edge and the f-node dip

At every rising clock edge where the last stage keeps f high, the precharged y and the clock briefly turn on the pull-down stack of f together, so f dips before y has discharged. The output is therefore taken from f through an inverter with a low threshold (NMOS 0.8 um, PMOS 0.4 um), which ignores the dip, and the rising edge of out follows the rising edge of f. That edge is driven by the strong PMOS of the last stage. The falling edge of f fights the keeper through two 0.4 um devices in series, and with the first, long keepers an output built from it came 280 ps later (700 ps against 421 ps from clk to out at 300 MHz, typical corner).

The mode decode once left the gate input for m1 on a net of its own with no driver, so ratios 6 and 7 both divided by 8. The bench now checks every ratio at every corner, with the output edges taken at half the supply.
