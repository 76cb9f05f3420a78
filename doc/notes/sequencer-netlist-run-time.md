# Sequencer netlist is slow in ngspice

The synthesized sequencer has 281 standard cells, 2,662 PSP transistors. Its first transistor-level bench (`tran 0.2n 7.5u`, reltol 1e-4) was stopped after 20 minutes of CPU time without an end. A probe of the first microsecond alone (reset and about ten clocks) with a 1 ns print step took 7 minutes 10 seconds of CPU time at tt.

The cost is in the device evaluations, so a larger print step does not remove it. We cut the bench to 5.4 us and to the clocks that the check needs (reset, one peak with its charge check, one drain with QUARTER = 37 and its delivery). Whole-circuit runs that clock the sequencer on transistors for about 230 clocks a period must budget for this.
