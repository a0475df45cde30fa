# Bias cell: saturated npn sink stalls the transient

The PTAT current that sets the vddr slope was first sunk from the multiplier's base node by an npn13G2 mirrored from the core. During power-up the reference node is still near 0 V, so this npn saturates hard, and at the slow corner ngspice stopped with "timestep too small" on it at 1.72 us (start-up bench, vdd first, schematic).

The sink is now an hv NMOS mirror fed by its own PTAT copy. An NMOS in its linear region is benign for the solver, and the start-up bench completes at every corner. The start-up bench also checks that the transient reached its end and prints no figure otherwise.
