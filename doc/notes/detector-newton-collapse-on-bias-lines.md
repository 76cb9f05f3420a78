# Detector runs stopped with timestep too small on VBN

After the latches were made robust, some runs with a 10 us step limit stopped with "timestep too small ... trouble with node vbn" at a comparator transition, for example at ss_cold 580 us into the detector testbench. Raising the iteration limit or the shunt conductance did not change the time of the failure. Once a failed iterate has moved the bias lines far, every retry starts again from it, so the step shrinks to 1e-17 s without converging.

VBN and VBP are diode nodes at 10 nA with only about 100 fF of wire on them. We added 1 pF of MIM capacitance from VBN to VSS and from VBP to VCTL inside bias_reference. A converged step of 10 us can then move a bias line by about 0.1 V, and the detector testbench completes at tt and ss_cold. The reference still settles within 5% in 54 us at tt and 76 us at ss_cold, and READY_H rises after it.
