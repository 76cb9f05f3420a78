# Sequencer netlist is slow in ngspice

The first synthesized sequencer had 281 standard cells, 2,662 PSP transistors and about 9,300 circuit equations. A probe of its first microsecond (reset and about sixteen clocks, since the clock then ran through reset) took 7 minutes 10 seconds of CPU time at tt.

The present netlist has 129 cells, 1,374 transistors and 5,058 equations, and CLK_REQ is low during reset. At tt with Gear integration and reltol 1e-4 we measured the following on the netlist bench.

| run | clocks | CPU | per clock |
| --- | --- | --- | --- |
| square clock, gear, reltol 1e-4, up to 3.26 us | 41 | 812 s | 20 s |
| kit clock gate, gear, reltol 1e-4, first 1.5 us | 13 | 302 s | 23 s |

A Newton iteration costs about 17 ms, of which 85% is device evaluation. Each clock takes about 280 time points and 1,350 iterations, so the number of time points per clock, not the netlist size alone, sets the cost. Looser settings did not help, because reltol 1e-3 needed about 20 iterations a time point where 1e-4 needed 5, and both reltol 1e-3 and trapezoidal integration stopped on a small timestep within the first 1.2 us.

The VDD current with the clock stopped in a hold is about 22 nA at tt.
