# vco: band gain falling off in the top bands

With 0.3 um band switches for each 3.5 fF of bank capacitance, Kvco/f at vctrl = 1.2 V was 0.122 per volt in the lower bands and 0.107 per volt in the top band, while the same ring with ideal node capacitors held 0.108 per volt in every band. The on-resistance of a narrow switch in series with its cap_cmim makes the effective capacitance fall as the frequency rises, which adds to the tuning of every band that has switches closed and does nothing in the top band, where all switches are open.

The switches were widened to 0.8 um per 3.5 fF (an on-resistance time constant near 4 ps at the typical corner). Kvco/f now stays within 0.116 to 0.120 per volt over all 32 bands at the typical corner. The price is a larger open-switch capacitance, about 14% of the bit's capacitance, which the bank sizes include.
