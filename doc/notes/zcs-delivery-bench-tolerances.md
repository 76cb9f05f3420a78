# Delivery bench stops at the current's zero

Once the delivery bench ran the real battery switch, its driver and the Y switches, about one run in three stopped with "timestep too small ... trouble with node sto". Over 20 mismatch samples at tt it was 5 runs, 1 at ss_cold and 6 at ff_hot. The stops fell where the inductor current crossed zero while the large switches were still closed, just before or after the trip. Node sto is only where the step collapse ends, because a step of 1e-21 s turns the storage capacitor into a huge conductance.

Each of these got a stopped run through but not the others: a step limit of 1 ns, vntol 10 uV, chgtol 1e-16, trtol 1, abstol 1e-11 and gmin 1e-11. Raising itl4 to 50, maxord 2, a tighter reltol and a looser vntol did not help. vntol 10 uV alone still stopped 5 of 12 of the failed samples, and abstol 1e-11 alone one of them.

Separately, 6 of the 20 samples at tt and 2 at ss_cold failed their operating point and fell back to a transient one, which ignored the .ic on PB. Those legs saw no drain (a 0.16 mA peak), and their residual meant nothing. The operating point converged in all of them with rshunt 1e12, so cut-off stack nodes in the drivers and the sensor latch were floating for the solver.

The bench now uses reltol 1e-4, abstol 1e-11, trtol 1 and rshunt 1e12 with a 10 ns step limit. All 12 runs that had failed then finished, with residuals within 0.02 points of runs with a 1 ns step limit, and one run takes about 20 s of CPU. The bench also prints each leg's drain peak against its nominal (its own row at 3%), so a leg without a real drain can no longer pass.
