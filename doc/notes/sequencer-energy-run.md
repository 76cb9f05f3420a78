# Sequencer energy run stopped at clock edges

The harvest bench takes the sequencer's own energy from its transistor netlist alone (benches/sequencer_energy.sp): about 20 clocks through reset, the release count and the charge check, with the energy of ten check clocks and the static current before the first clock.

- Driven from the macro's gated XSPICE clock, the run stopped with timestep too small at 1.45 us on the clock gate's control node.
- A plain pulse source with a set count of clocks carries no XSPICE device, so trtol stays at its default. Driven through 200 ohm straight into CLK, that run finished at tt (0.81 pJ a clock, 22.7 nA static), but it stopped on node clk at 1.95 us at ss_cold and at 2.2 us at ff_hot. It also stopped at tt with gmin 1e-11 and with cshunt 1e-15.
- With the pulse source reaching CLK through one kit clock buffer (sg13g2_buf_4) the ss_cold run finished (0.60 pJ a clock at 1.08 V, 2.8 nA static). The buffer's energy is counted with the sequencer's, as the last stage of a clock tree would be.

The stops start at floating stack nodes of the kit's flops, as noted for the netlist bench. The deck sets ngspice's default gmin of 1e-12.

The run later took about 7 minutes of CPU a corner for 18 clocks. It now clocks only the reset count (four clocks, from 5 down to 1) and integrates over those four periods. At tt this gives 0.72 pJ a clock against 0.79 pJ over six clocks of the charge check, and the run costs about 90 s of CPU. Over a period of about 205 clocks the difference is 0.013 nJ.

In the clean-clone CI run of commit 51d7b88 the ss_hot run stopped with timestep too small at 600.6 ns, the first clock edge, on node clock_in, on its first two settings, and finished on the third (chgtol 2e-16, vntol 10 uV). The deck lets the step grow to 0.5 us before that edge. The same deck with the step capped at 20 ns finished by hand on its first settings in 109 s of CPU (0.56 pJ a clock, 10.7 nA). The bench does not carry that cap yet.
