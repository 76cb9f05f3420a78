# Sequencer netlist is slow in ngspice

The first synthesized sequencer had 281 standard cells, 2,662 PSP transistors and about 9,300 circuit equations. A probe of its first microsecond (reset and about sixteen clocks, since the clock then ran through reset) took 7 minutes 10 seconds of CPU time at tt.

The present netlist has 139 cells. Every option set looser than the whole macro's stopped on a small timestep at some clock edge, or let the flops miss clocks (see "Sequencer netlist stopped on a small timestep" and "Sequencer flops missed clocks under default tolerances"). With the macro's set a rising clock edge takes about 180 time points and a falling one about 100, and a clock costs about 34 to 36 s of CPU at every corner.

The netlist bench therefore runs a short sequence of 38 clocks: the reset count (5), the peak's synchronizer and the charge check (19), a drain with QUARTER = 6, the delivery and the transfer into HOLD_N, and one clock of the settle that follows. The clock then stops. The 60 clocks of the settle up to the detector release would cost about 35 more minutes of CPU a corner, so hold_n_reached is not measured on transistors. An Icarus replay of a longer version of this stimulus (QUARTER = 9, clock running to the release) raised DET_RUN at 6.91 us, exactly 60 clocks after the edge that entered HOLD_N.

We ran the bench at each corner with `signoff sim signoff/interface.toml sequencer_netlist --corner CORNER`.

| corner | drain_clocks | az_clocks | chg_clocks | req_in_reset | idle_vdd_na | icarus_mismatches | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 6.001 | 3.999 | 15.999 | 0 | 26.6 | 0 | 1,373 s |
| ff_hot | 6.001 | 3.999 | 16.000 | 0 | 679.8 | 0 | 1,293 s |
| ss_hot | 6.001 | 3.999 | 15.999 | 0 | 13.9 | 0 | 1,298 s |
| ss_cold | 6.001 | 3.999 | 15.999 | 0 | 5.8 | 0 | 1,303 s |

Every corner ran to its end. The rows of the bench run at tt, at ss_hot for the logic (the slowest gates) and at ff_hot for the idle current (the highest leakage), so a sign-off run costs about 66 minutes of CPU. The ss_cold run above was made once, to show that the run finishes there too. The idle figure includes the current of rshunt (1e12 ohm from every node to ground), about 1 pA for every node held at the supply.
