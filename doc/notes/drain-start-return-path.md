# The grounded pad was pulled below ground as each drain started

At the start of DRAIN_N, SBX joins PB (up to 2.6 V) to LX (0 V). The charge that brings LX and the drains on it up to PB's voltage leaves ground through NY, LY and SAY into PA, because CP floats between the pads. NY was a 20 um device of about 100 ohm, and the gate drivers closed SBX fast (its PMOS gate fell in 1.6 ns and its NMOS gate rose in 0.4 ns, 10 to 90% at tt), so PA fell to a junction below ground: -0.665 V in the first whole invested period at tt, and -0.61 V at ss_cold and ss_hot. The whole-macro runs at tt then stopped with timestep too small at that edge (3.9412 ms, at a node of the SBX PMOS driver), or a few hundred nanoseconds later.

A power-stage bench at tt that holds PB at 2.6 V in HOLD_N and moves to DRAIN_N in the sequencer's order (NX opens, SBX closes a clock later) gave the lowest PA for each change (schematic, run by hand):

| NY | SBX gate edges on closing (PMOS, NMOS) | lowest PA |
| --- | --- | --- |
| 20 um | 1.6 ns, 0.4 ns | -0.41 V |
| 1 mm | 1.6 ns, 0.4 ns | -0.14 V |
| 1 mm | 4.9 ns, 0.8 ns | -0.087 V |

Fix: NY is 1 mm (about 2 ohm), and the last pull-up of gate_driver_x and the last pull-down of gate_driver_p are a third of their former width, so every LX switch closes more slowly than it opens (the SBX gate edges of the table; NX's gate still falls in 0.5 ns). The LX side never interrupts current (its changes are made at zero current or as overlaps between nodes at 0 V), so a slower make should cost little there, and it adds to the break-before-make of each LX change. The same bench at INVEST into DUMP raised the lowest PA from -0.18 to -0.11 V and the lowest PB from -0.17 to -0.06 V.

After the change the harvest bench at tt finished both periods (the INVEST 0 period on its second setting), with the lowest PA and PB at -0.08 V. The lowest pad is now LX at -0.44 V, at the end of the dump, where LX floats for one clock (the note on pads below ground at commutations).
