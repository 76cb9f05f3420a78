# Simulation cost of the safe-entry cell

The first drawn version of the safe-entry cell had 190 devices: a latch on each pad's grounded state taken from the sequencer's requests, a reset copy of SAFE_H that rose after those latches had closed, set-reset latches on the pad sensors, and two-stage muxes on six requests. Every whole-macro bench and the drain bench carry the cell. In the clean-clone CI run of commit c437c51 the run took 250.3 minutes of CPU against 155.1 for commit 49c2637, two commits earlier. The drain bench went from about 8 to 36.7 minutes, the peak bench from 19.2 to 33.9, the startup bench from 37 to 47.6 and the harvest bench from 69.7 to 79.0. A single drain run at tt showed why. The cell raised the circuit equations from 1,268 to 2,784 and the matrix load time from 3.4 s to 11.0 s, while the time points rose by 8% only, because every instance of the kit's PSP model is evaluated at every iteration however small it is.

The cell was rebuilt with 108 devices (112 since it also drives the sequencer's reset, design note on the reset race). The grounded state is read from the switch gates, which also hold a pad's keep once its switches have closed, so the latches, the sensor latches and the reset copy went. Transmission gates select the requests, so NY and SBX's PMOS half no longer need a matching delay. A drain run at tt now takes 189 s of CPU (376 s with the first version, about 110 s without the cell), and the safe_entry bench 67 to 74 s a corner (114 to 130 s).

The same CI run also showed the drain bench at ss_cold starting every transient from the wrong state. Its operating point failed gmin and source stepping, and ngspice's transient-op fallback then ignored the transducer's initial condition, so PA began at 0 V and the measures found no drain. The deck now sets rshunt 1e12, as the whole-macro configurations do, and the operating point converges at ss_cold.
