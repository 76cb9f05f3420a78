# Icarus view met a time reversal in a startup run

In the startup bench at ss_cold, the phase 180 run printed "time reversal (0.000346829445->0.0003468294386) in Icarus Shim VPI" at 346.8 us. ngspice had rejected a time step after d_cosim had already advanced Icarus, and d_cosim cannot take a step back. The reference's monitor current then moved by more than 5% at that instant, and the macro never reached its first drain before the run's 4 ms end, so the sequencer's state after the reversal is not to be trusted.

The command benches count any "Error" line of a log as a failed run, so such a run is repeated, and its figures are never used. Its repeat (chgtol 2e-16, vntol 10 uV) stopped with timestep too small at 346.7 us, at the same event. No other harvest, peak or startup log of that run that had finished by then showed one. Native XSPICE gates for the gate-level netlist would take rejected steps back, and are one way out.
