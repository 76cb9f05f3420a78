# Detector latches flipped over long time steps

With a 10 us step limit the peak, fall and arm latches of the peak detector jumped to their other state with no input change. In one run every latch of both detectors in the testbench flipped at the same time point, a few nanoseconds after a rejected step. The latches were full-swing CMOS NOR latches, so the state itself was held by regenerative feedback.

The cause is in the simulator's retry. When Newton iteration fails on a long step, ngspice cuts the step and starts again from the last failed iterate, and the OSDI models (PSP here) take their terminal voltages from that iterate instead of from the last accepted time point. A failed iterate on a long step can be far off, because the comparator nodes are driven by nanoamps and the shared VBN and VBP lines sit behind 3 Mohm diodes. A bistable node then settles in whichever basin the iterate left it in, and the capacitance of a latch node (a few fF) is no help at a step of microseconds. The positive-feedback pull-ups on the comparator outputs made three more nanoamp bistables, whose fold points were where most of the failed steps started.

We made every state in the detector robust to a bad iterate:

- The comparator outputs have no feedback. Each is followed by current-starved inverters (IU), so every node has one solution for a given input.
- Each latch node carries 0.1 pF of MIM capacitance, and its keeper is starved to IU/4. A converged step of 10 us can then move it by 0.25 V at most, whatever the iterate was, while the set (a PMOS from a NAND) and the clear (an NMOS on RUNB) are strong.
- The second comparator stage, the starved inverters and the NAND gates are limited to IU into 0.1 pF each, so no high-gain node can cross from rail to rail within one step.
- Set gating is done in the NAND gates (RUN_H is an input), so no series stack has a node between two off PMOS devices. A node of that kind floated to -0.3 V in an earlier version.

The testbench now runs with a 10 us step limit and without `trtol`. The chain is slower than the first cut. PEAK_H rises 139 us after the true peak at tt and 238 us at ss_cold, so we raised the IN-referred fire level to about +14% of the peak slope to make up for part of the 80 us lag of the differentiator.
