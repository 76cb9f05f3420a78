# Sequencer netlist stopped on a small timestep

Transistor runs of the sequencer stop with "Timestep too small" at a clock edge after some microseconds, at a different edge for each option set. We met it with both sequencer netlists and with every clock source tried.

The first runs drove the clock from the kit's clock gate or from the macro's square code model.

| clock | options | stopped at | node named |
| --- | --- | --- | --- |
| kit clock gate behind 1 kohm | gear, reltol 1e-4 | 2.125 us | xgate.clkbb |
| kit clock gate behind 1 kohm | gear, reltol 1e-3 | 1.126 us | xgate.clkbb |
| kit clock gate behind 1 ohm | gear, reltol 1e-3 | 1.126 us | clk_free |
| kit clock gate behind 1 ohm | trap, reltol 1e-3 | 1.126 us | xgate.net4 |
| kit clock gate behind 1 ohm | trap, reltol 1e-3, cshunt 0.1 fF | 1.001 us | clk_free |
| kit clock gate behind 1 kohm | gear, reltol 1e-4, rshunt 1e12 | 2.188 us | clk_free |
| square code model behind 200 ohm | gear, reltol 1e-4 | 3.262 us | not recorded |

The netlist bench now uses two plain pulse trains with set counts, so the only XSPICE devices left are those of the Icarus view, and `set xtrtol=7` keeps trtol at its default. The runs below were made at tt with the present netlist (139 cells), ngspice's default gmin and a 20 ns step cap, and were meant to reach 2.4 us (28 clocks).

| clock | options | views | stopped at | node named | CPU |
| --- | --- | --- | --- | --- | --- |
| pulse behind 200 ohm | gear, reltol 1e-4 | both | 1.656 us, rising edge | not recorded | 339 s |
| pulse behind 200 ohm | gear, reltol 1e-4, itl4 100 | both | 1.094 us, rising edge | not recorded | 186 s |
| pulse behind 200 ohm | gear, reltol 1e-4 | transistors | 1.969 us, rising edge | clk | 390 s |
| pulse behind 200 ohm | gear, reltol 1e-4, rshunt 1e12, itl4 100 | both | 0.593 us, rising edge | not recorded | 120 s |
| pulse through sg13g2_buf_4 | gear, reltol 1e-4, rshunt 1e12, itl4 100 | both | 2.155 us, rising edge | not recorded | 470 s |
| pulse behind 200 ohm | trap, default tolerances | both | 1.718 us, rising edge | not recorded | 161 s |
| pulse through sg13g2_buf_4 | trap, default tolerances | both | 0.500 us, falling edge | not recorded | 84 s |
| pulse behind 200 ohm | gear, reltol 1e-4, abstol 1e-13, chgtol 3e-16, rshunt 1e12, itl4 100 | both | reached 2.4 us | | 955 s |

Every stop falls within the first nanosecond of a clock edge, at or before the point where the clock crosses half the supply, after the step has been cut below ngspice's smallest step (1e-11 of the step cap). The stops come with and without the Icarus view, so the view's bridges are not their cause. The kit buffer moved the stop but did not remove it. Only the whole macro's option set, with its tight charge tolerance, passed every edge, at about 34 s of CPU a clock. The netlist bench uses that set, and its 38 clocks then ran to the end at all four corners. Its runs at each corner are listed in the note "Sequencer netlist is slow in ngspice".
