# Charge comparator reference on substrate PNP diodes

The reference of the charge comparator now uses three diode-connected pnpMPA devices (emitter on the diode node, base and collector on VSS) in place of the npn13G2 HBTs. Whole-macro runs stopped again and again with "timestep too small" naming one of the three VBIC instances, while the comparator was disabled and static (at the ready edge of the bias reference near 105 us and at 607 us in a quiet hold). A first run with pnpMPA diodes in their place went through 6 ms, but later runs named the pnpMPA instance at the same points, so the diodes were only the most sensitive devices of a Newton iteration that failed elsewhere. The cause was the charge tolerance at starved stages (see the note on whole-macro runs stopping where a starved node switched). We keep the pnpMPA diodes because the Gummel-Poon model has no thermal node, so the three trickle currents that the HBTs needed (about 20 nW) are gone, and because the larger emitter ratio suits the mismatch target better.

## Design

The core is unchanged in form. An NMOS equalizer pair (MNA, MNB) forces the emitter of Q1 and the top of R1 to the same voltage, so R1 carries IP = VT ln 128 / R1, and MP3 copies IP into R2 and Q3 to give VR = VBE3 + (R2/R1) ΔVBE. The divider on VSTO is compared with VR.

| item | value | reason |
| --- | --- | --- |
| Q1, Q3 | one unit, w 1u l 2u | |
| Q2 | 128 units | ΔVBE of 128 mV at tt, so the PTAT gain R2/R1 is 3.4 instead of 6.5 |
| R1 | rhigh w 2u l 188u | IP of about 1 uA |
| R2 | rhigh w 2u l 640u | flat trip from 0 to 70 C |
| MP1, MP2, MP3 | 2u/6u | longest that lets the core settle within 16 clocks |
| MP4 | 1u/6u | comparator bias at half the core current |
| RD1, RD2 | rhigh w 1u, l 895.7u and 511.3u | trip centred at 3.26 V |
| MD1, MD2, MD3 | 1u/0.6u to VSS, gate ENB | defined diode nodes while disabled |

At tt and 3.26 V the operating point gives ΔVBE = 127.6 mV, 128.6 mV across R1, VBE3 = 0.737 V and VR = 1.175 V. The trip on the halt testbench sits above the static crossing of VD and VR (3.235 V at tt), by 15 mV at ff_hot, 30 mV at tt and 49 mV at ss_cold, because the comparator needs that much overdrive to switch within the 1 us enable. This shift is part of every figure below, and the divider was set from the testbench.

The quarter-unit trickles from VBP are removed. The Gummel-Poon model has no thermal node, and the stops they were meant to prevent came from the VBIC model. VBN and VBP stay on the symbol but are not used inside. With EN_H low, the operating point at 3.3 V gives 4 pA into the comparator at tt and 0.14 nA at ff_hot.

## Results

Schematic view, halt testbench, one corner a run, with `signoff sim signoff/control.toml halt --corner CORNER --out build/work/comparator/final2_CORNER`.

| corner | trip_v (V) | ien_ua | ioff_na | quiet_na | decide_ns | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.265 | 5.41 | 0.40 | 0.27 | 558 | 33 |
| ss_cold | 3.2675 | 3.80 | 0.41 | 0.27 | 684 | 34 |
| ss_hot | 3.250 | 5.26 | 0.43 | 0.28 | 588 | 36 |
| ff_hot | 3.270 | 8.78 | 0.51 | 0.39 | 449 | 42 |

The trip lies 30 mV inside the band at both ends. The testbench ramps storage by 2.5 mV between enables, which sets the resolution of trip_v.

At tt with storage held at 2.7 V, the enabled current settles at 5.17 uA, which is 8.0 nW for 1 us at each of the two peaks of a 3.5 ms period. Including the start-up kick, an enable draws 8.1 pC, or 12.5 nW. The untuned PNP netlist drew 8.0 pC. With storage ramped from 2.2 to 3.1 V at ss_cold and at ff_hot, FULL_H stays below 1 mV.

## Mismatch

The mismatch run over 20 seeds on the halt testbench has not been done. A DC estimate (static trip from a storage sweep with the kit's mismatch libraries, 40 seeds at tt) gives σ(trip) = 25 mV. The largest parts, each found with only that group mismatched over 25 seeds, are the mirror pair MP1 and MP2 (11 mV), the equalizer pair (9 mV), the comparator (7 mV), the divider (6 mV), MP3 (6 mV) and R1 with R2 (5 mV). The trip therefore does not hold 3.22 to 3.30 V over seeds. Device area is limited by settling, as described in the note "Long mirrors kept the reference from settling within 16 clocks".
