# Charge comparator reference on substrate PNP diodes

The reference of the charge comparator uses diode-connected pnpMPA devices (emitter on the diode node, base and collector on VSS) in place of the npn13G2 HBTs. Whole-macro runs stopped again and again with "timestep too small" naming one of the three VBIC instances, while the comparator was disabled and static (at the ready edge of the bias reference near 105 us and at 607 us in a quiet hold). A first run with pnpMPA diodes in their place went through 6 ms, but later runs named the pnpMPA instance at the same points, so the diodes were only the most sensitive devices of a Newton iteration that failed elsewhere. The cause was the charge tolerance at starved stages (see the note on whole-macro runs stopping where a starved node switched). We keep the pnpMPA diodes because the Gummel-Poon model has no thermal node, so the three trickle currents that the HBTs needed (about 20 nW) are gone, and because a large emitter ratio suits the mismatch target.

## Design

An NMOS equalizer pair (MNA, MNB) forces the emitter of Q1 and the top of R1 to the same voltage, so R1 carries IP = VT ln 220 / R1, and MP3 copies IP into R2 and Q3 to give VR = VBE3 + (R2/R1) ΔVBE. The divider on VSTO is compared with VR, and FULL_H is read within one enable of 16 clocks.

Every offset inside the ΔVBE loop reaches the trip multiplied by R2/R1 and by the divider, about 8 in all, and a mirror error δ between MP1 and MP2 adds (VT + 1/(gm/I) of the pair) δ to ΔVBE. The first PNP version (1 uA a branch, 2u/6u mirrors, rhigh) had a DC estimate of σ(trip) = 19 mV over 40 seeds, most of it in MP1 and MP2 (12 mV), the equalizer pair (8 mV), MP3 (7 mV) and the divider (6 mV). Longer mirrors at 1 uA did not settle within the enable (see the note on long mirrors), so the core now runs at about 4 uA a branch. At a fixed current and length, the mismatch of a mirror in strong inversion does not depend on its width, while its settling time goes as L²/Vov, so the mirrors are narrow and long with about 1 V of overdrive. Every resistor is rppd, whose sheet mismatch of 1.5% against 5% for rhigh gives a divider ratio about seven times tighter at the same resistance and width.

| item | value | reason |
| --- | --- | --- |
| Q1, Q3 | one unit, w 1u l 2u | |
| Q2 | 220 units, Q1 at the centre of a 13 x 17 array | ΔVBE of 142 mV at tt, so R2/R1 is 3 |
| MNA, MNB | 4 units of 20u/4u each | weak inversion, so a mirror error adds little gate voltage |
| MP1, MP2, MP3 | 2 units of 1.5u/12u each | strong inversion for matching, and the loop still settles at 4 uA |
| MP4 | one unit of 1.5u/12u | comparator bias, about 2 uA |
| R1, R2 | 2 and 6 units of rppd, w 2u l 142.5u | IP of about 4 uA, and R2/R1 = 3 keeps the static trip within 1 mV from 0 to 70 C |
| RD1, RD2 | 20 and 12 units of rppd, w 1u l 76.7u | trip centred near 3.26 V, about 5 uA in the divider |
| MC1, MC2 | 4 units of 10u/4u each | input pair |
| MC4, MC5 | 2 units of 2u/8u each | load, long for matching |
| MPT | 4u/0.5u, gate SN | the divider closes when the kick ends, so VD never leads VR |
| MD1, MD2, MD3 | 1u/0.6u to VSS, gate SN | diode nodes held at VSS while disabled and through the kick |
| MCT, MFH | 1u/0.6u to VSS, gate ENB | tail and NAND stack node held while disabled |
| MCB, MSH | 2u/0.5u and 1u/0.5u to VCTL, gate EN_H | load gate and kick source held while disabled |
| MVD, MVR | 1u/0.6u to VSS, gate ENB | input gates pulled down at the falling edge, so the pair draws nothing into MCT |

At tt and 3.26 V the operating point gives ΔVBE = 142.3 mV, VBE3 = 0.774 V and VR = 1.200 V. The divider and the emitter ratio were set on the halt testbench, whose trip lies about 50 mV above the static crossing of VD and VR because VR approaches its final value from above and FULL_H counts only within 0.9 us of EN_H (see the note on the trip's read time).

VBN and VBP stay on the symbol but are not used inside, because the core restarts from its own kick at every enable. With EN_H low every node of the comparator is held by a switch (see the note on whole-macro stops that named Q1), and it draws 0.27 nA at tt.

## Results

Schematic view, halt testbench, `signoff sim signoff/control.toml halt --corner CORNER --samples 0`. The testbench runs the bias reference beside the comparator with the controller's wire load on VBN and VBP, reads the comparator's own supply current, and bisects the trip to 0.94 mV.

| corner | trip_v (V) | ien_ua | qen_pc | ioff_na | quiet_na | bias_na | decide_ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.2581 | 19.7 | 23.1 | 0.27 | 0.27 | 20.0 | 750 |
| ss_cold | 3.2647 | 14.0 | 16.4 | 0.24 | 0.24 | 13.5 | 784 |
| ss_hot | 3.2666 | 15.5 | 16.6 | 0.25 | 0.25 | 19.9 | 798 |
| ff_hot | 3.2497 | 25.1 | 31.0 | 0.52 | 0.52 | 35.1 | 710 |

The currents are taken at the corner's supply (2.7, 2.4 and 3.2 V), and qen_pc is the charge of one enable, kick included. decide_ns is the delay from EN_H to FULL_H with storage at 3.30 V. A run at tt costs 9 to 11 s of CPU.

The comparator enables twice a period of 3.5 ms, so it averages 35.7 nW at tt (2.7 V) and 56.7 nW at ff_hot (3.2 V). The first PNP version, run on the same testbench, drew 6.6 pC an enable at tt (10.2 nW) and 10.7 pC at ff_hot (19.5 nW), with about the same quiet current. The rise is the price of a core that settles within the enable with matched devices, and it leaves the controller well under its limit at tt.

## Mismatch

Schematic view, `signoff sim signoff/control.toml halt --corner CORNER --samples 20` (the halt_trip_mismatch row).

| corner | lowest (V) | highest (V) | mean (V) | σ (mV) |
| --- | --- | --- | --- | --- |
| tt | 3.2450 | 3.2713 | 3.2575 | 7.1 |
| ss_hot | 3.2525 | 3.2797 | 3.2659 | 7.5 |
| ff_hot | 3.2356 | 3.2628 | 3.2493 | 7.3 |

Every sample trips inside 3.22 to 3.30 V, with 15.6 mV left at the bottom (ff_hot) and 20.3 mV at the top (ss_hot). A DC estimate on the same netlist (static trip from a storage sweep, 20 seeds at tt with one group mismatched at a time) gives 4.0 mV for MP1 and MP2, 3.4 mV for the equalizer pair, 2.8 mV for MP3, 2.0 mV for the input pair, 1.8 mV for the divider, 0.8 mV for R1 and R2 and 0.7 mV for the load, 6.6 mV in quadrature. We take the rest of the 7 mV to come from the decision within the enable.
