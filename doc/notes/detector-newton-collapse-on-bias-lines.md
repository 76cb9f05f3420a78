# Detector runs stopped with timestep too small on VBN

After the latches were made robust, some runs with a 10 us step limit stopped with "timestep too small ... trouble with node vbn" at a comparator transition, for example at ss_cold 580 us into the detector testbench. Raising the iteration limit or the shunt conductance did not change the time of the failure. Once a failed iterate has moved the bias lines far, every retry starts again from it, so the step shrinks to 1e-17 s without converging.

VBN and VBP are diode nodes at 10 nA with only about 100 fF of wire on them. We added 1 pF of MIM capacitance from VBN to VSS and from VBP to VCTL inside bias_reference. A converged step of 10 us can then move a bias line by about 0.1 V, and the detector testbench completes at tt and ss_cold. The reference still settles within 5% in 54 us at tt and 76 us at ss_cold, and READY_H rises after it.

The failure is not gone. With the flags cleared while RUN_H is low, the detector testbench stops at ff_hot 513 us in, on VBN, and with a current tolerance of 1e-14 it also stopped at tt 2.03 ms in, so it now uses the 1e-13 of the whole-macro benches and completes at tt and ss_cold. In the peak bench at tt two of three mismatch samples stop the same way, on PA at 269 us and at 1.56 ms. Every stop we traced falls in the slow transition of a starved gate in the arm, fire or fall chain (ASB as the arm latch sets, NF and DA near the peak, SFB as FALL_H sets). At those points the node between the switching device and its VBN or VBP current source swings by about 1 V within a few steps. None of these removed the stop: 10 pF instead of 1 pF on VBN and VBP (moved to 586 us at ff_hot), reltol 1e-3 (498 us at ff_hot), itl4 100 (no change at tt), and a 5 us step limit (completed the tt case, while the peak bench already runs with it). A netlist with the current source moved to the output side of every starved stack completed the ff_hot testbench (error 0.02%). It also took one peak-bench sample past its stop at 269 us to a stop at 1.85 ms, but it stopped another sample at 311 us on PB. The cause was later found in the deck's step control (see the note on the detector bench stopping where a starved stage switched).
