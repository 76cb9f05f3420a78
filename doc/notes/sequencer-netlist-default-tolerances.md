# Sequencer flops missed clocks under default tolerances

A transistor run of the sequencer alone at tt with ngspice's default options (trapezoidal integration, reltol 1e-3, chgtol 1e-14) and the netlist bench's stimulus reached 2.4 us in 148 s of CPU without an error, about 5.5 s a clock. The outputs were wrong. CLK_REQ rose when the reset was released and stayed high, and DET_RUN never rose after the five clocks of the reset count, so no flop had counted. The Icarus view driven by the same clock counted correctly.

Each rising clock edge took five time points, with steps of 0.2 to 0.8 ns across the 2 ns ramp. A default chgtol of 10 fC is larger than the whole charge of a flop's internal node (a few fF at 1.2 V), so the truncation error of those nodes never limits the step. With the macro's option set (gear, reltol 1e-4, abstol 1e-13, chgtol 3e-16) a rising edge takes about 180 points and a falling edge about 100, and the flops count as in Icarus.

A run that finishes is therefore no evidence that the netlist worked. Every transistor run of the sequencer must use the macro's tolerances, and its bench must check a count that only working flops can produce. The energy run of the harvest bench uses the default options and should be checked against this.
