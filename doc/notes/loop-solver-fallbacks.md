# Loop and model decks: two operating-point failures

## Model bench walk at slow

With the weaker dn turn-off driver in the pump (commit 18ca121), the model bench's walk deck at slow stopped at its operating point with every solver set (whole CI run of that commit). The bias core's HBT xq1 went to a NaN self-heating temperature at the initial time point. The model bench put `klu` on its method line, so every solver set ran with KLU. The same deck converged with the default solver, and it also converged with KLU once the bias cell's .nodeset was left out (schematic, run by hand in a scratch folder).

Fix: the model bench's decks take KLU only from the first solver set, and the default solver's sets follow it (commit 8e0f807). The walk then ran at slow in the whole CI run of that commit.

## Loop bench run S at fast

With the pump table that makes up for the delivered charge (commit c7b8b18), run S at fast used pump code 9. Its slice deck then logged "Dynamic gmin stepping failed" and "source stepping failed" before ngspice's transient operating point finished successfully (whole CI run of commit 48c242f). The loop model's log check treated any line with "failed" as a failed run, so the loop bench stopped at fast.

Fix: the stepping warnings are dropped from the check when the log shows that the transient operating point finished (commit 35a57dd, tests in tests/test_loopmodel.tcl). Any other failure still fails the run. In the whole CI run of commit ae3fae0, run S at fast settled to 11.9 ps.
