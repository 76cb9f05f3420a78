# Sequencer netlist stopped on a small timestep

Transistor runs of the sequencer stop with "Timestep too small" at a clock edge after some microseconds, at a different edge for each option set. We met it with both sequencer netlists.

| clock | options | stopped at | node named |
| --- | --- | --- | --- |
| kit clock gate behind 1 kohm | gear, reltol 1e-4 | 2.125 us | xgate.clkbb |
| kit clock gate behind 1 kohm | gear, reltol 1e-3 | 1.126 us | xgate.clkbb |
| kit clock gate behind 1 ohm | gear, reltol 1e-3 | 1.126 us | clk_free |
| kit clock gate behind 1 ohm | trap, reltol 1e-3 | 1.126 us | xgate.net4 |
| kit clock gate behind 1 ohm | trap, reltol 1e-3, cshunt 0.1 fF | 1.001 us | clk_free |
| kit clock gate behind 1 kohm | gear, reltol 1e-4, rshunt 1e12 | 2.188 us | clk_free |
| square code model behind 200 ohm | gear, reltol 1e-4 | 3.262 us | not recorded |

Every stop falls in the first nanosecond of a rising clock edge at which state flops toggle, and none comes from the sequencer's logic, whose states up to that point were right. Only gear with reltol 1e-3 and rshunt 1e12 passed the first 1.2 us, which is too short to count as a fix. The cause is not found yet. The bench now uses the macro's own clock (the square code model) so that a fix found here applies to the whole-circuit runs.
