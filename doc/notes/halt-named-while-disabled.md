# Whole-macro stops named Q1 while the comparator was disabled

Two whole-macro decks at ff_hot with a 2 us step cap stopped with "timestep too small" naming the pnpMPA instance of Q1: the startup bench's phase 180 deck at 1.593 ms, and an en_drop deck at 807.8 us. In both, CHG_H had stayed low since power-up, and over the last 200 us before the stop every node of the comparator was static. V1 sat at 8e-14 V, held by MD1, and its last move of more than 1 uV was at 10.4 us, during power-up. Both stops fell in quiet holds with the step at its cap, and in the en_drop deck no input of the sequencer was near its threshold.

We read the name as stale. ngspice blames the last device that flagged a non-convergence by itself (a junction limited in a Newton step, a switch that changed state), and that name stays until another device flags one. Our evidence, all on the schematic at ff_hot:

- A held version of the cell stopped the startup deck at 70.3 us, naming Q1. With its three diodes listed as Q3, Q2, Q1 and nothing else changed, the same deck stopped at 321.9 us and named Q3.
- With the comparator replaced by 1 MOhm on FULL_H, the en_drop deck stopped at the same 807.8 us and named the bench's enable switch, and the startup deck ran through its first delivery.

The real cause of these stops is therefore elsewhere in the macro, and a stop moves with any change of the netlist, even the order of three instances. The note on whole-macro runs stopping at quiet commutations describes the same behaviour.

## Nodes held while disabled

Saving every node of the comparator in those runs showed four that were held by nothing but leakage or a device in weak inversion while EN_H was low:

| node | state while disabled | now held by |
| --- | --- | --- |
| CT | MC1, MC2 and MC3 all off, drifting from 27 to 92 mV over 1.6 ms | MCT, NMOS 1u/0.6u to VSS, gate ENB |
| MFm | between two off NMOS of the FULL_H NAND, 36 mV | MFH, NMOS 1u/0.6u to VSS, gate ENB |
| CB | held only by the diode MC4 in weak inversion, drifting from 2.91 to 3.02 V | MCB, PMOS 2u/0.5u to VCTL, gate EN_H |
| SX | 2.49 V, set by MSN in weak inversion against MSE's leakage | MSH, PMOS 1u/0.5u to VCTL, gate EN_H |

Every new device only switches, so none adds a static path. We also tried moving MSN below MSE, so that SX sits at VSS with no added device, but the stronger kick added 1.4 pC an enable and moved the trip by 3.7 mV at tt, so MSH holds SX instead.

With MCT alone, the input pair conducted from VCTL into MCT at each disable until VD and VR had decayed through the divider and R2, which added 3.7 pC an enable at ff_hot. MVD and MVR (NMOS 1u/0.6u to VSS, gate ENB) now pull the two gates down at the falling edge. On the halt testbench (`signoff sim signoff/control.toml halt --corner CORNER --samples 0`, schematic), before and after:

| corner | trip_v (V) | ien_ua | qen_pc | quiet_na |
| --- | --- | --- | --- | --- |
| tt, before | 3.2591 | 19.6 | 23.8 | 0.23 |
| tt, held | 3.2581 | 19.7 | 23.1 | 0.27 |
| ff_hot, before | 3.2506 | 25.1 | 31.9 | 0.44 |
| ff_hot, held | 3.2497 | 25.1 | 31.0 | 0.52 |

The quiet current rises by 0.04 nA at tt and 0.08 nA at ff_hot, mostly the input pair's leakage with its gates and the tail all at VSS, and the charge of an enable falls by 0.7 pC at tt and 0.9 pC at ff_hot.

With the held cell, both decks ran past their stops (schematic, ff_hot, 2 us cap, run by hand):

| deck | result | CPU |
| --- | --- | --- |
| startup, phase 180 | first drain at 1.650 ms, window reached, 86.4% of the peak energy into storage | 226 s |
| en_drop | stopped at 1.893 ms, in the hold before the first detected peak, naming Q1 | 73 s |

The startup figures equal those of the run without the comparator (86.36% in both). At the en_drop deck's new stop every node of the comparator was again static and held (V1 at 8e-14 V, CT at 82 nV, SX and CB at VCTL). A version without MVD and MVR ran the same deck through 2.6 ms, past the enable's drop at 15 mA near 1.953 ms (220 s of CPU). Because the stops move with the netlist, passing a deck shows only that the held cell does not stop it.

The halt testbench measured the current after the enable from 104 to 108 us, and with every node held the comparator settles within a few steps of the falling edge, so at ss_cold one step passed over the whole window and the measure found nothing. The enable source is now a PWL with corners at 104 and 108 us, which place time points there.
