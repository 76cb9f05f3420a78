# Sequencer netlist stopped on a small timestep

With reltol 1e-3 the transistor-level sequencer bench stopped at 751 ns, just as the clock gate closed at the end of the first settle, with "Timestep too small" on node `safe`. The same netlist had run past that point with reltol 1e-4, which is also what the other benches use. We went back to Gear integration with reltol 1e-4 for this bench.

With reltol 1e-4 the run went further but stopped at 3.16 us, in the middle of the drain, with "Timestep too small" on `clk_gated` after 35 minutes of CPU time. Up to that point the reset, the clock stop, the peak, the 16-clock charge check and SAX closing one clock after NX opened were all correct on transistors. The cause is not found yet.
