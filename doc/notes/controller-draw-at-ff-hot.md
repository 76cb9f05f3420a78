# Controller draw at ff_hot

The harvest bench put the controller at 2.31 uW at ff_hot (CI run of commit 3c8aa75, schematic), against 0.62 uW at tt. We took the draw apart with runs by hand on the same netlists.

| part | tt | ff_hot | run |
| --- | --- | --- | --- |
| VCTL in HOLD_P, source at rest | 42.9 nA | 192 nA | whole macro, 200 to 260 us after power-up |
| VDD pin in HOLD_P | 2.2 nA | 82 nA | same run |
| nine switch drivers in HOLD_P | | 11 nA | operating point of the power stage |
| SBX's PMOS well (on VCTL) | | 110 nA | same operating point |
| PBAT's and PINV's wells (on VSTO) | | 53 nA | same operating point |
| reference, detector running, supervisor | 19.9 nA, 32.2 nA, 14.8 nW | 34.9 nA, 28.8 nA, 18.0 nW | block benches, CI run of commit 3c8aa75 |
| sequencer with the clock stopped | 24 nA at 1.2 V | 705 nA at 1.32 V | harvest bench's sequencer run |

- SBX's 12 mm PMOS had its well on VCTL, so the reverse leakage of its drain and source junctions (PB and LX sit at ground through most of a period) was counted as control draw. Its well now sits on VSTO with PBAT's and PINV's. This moves about 0.35 uW at ff_hot from the controller figure to the power path. Net energy and efficiency do not change.
- Of the VDD pin's 82 nA, one level_up and one level_down together draw 3.2 nA (level_shift bench). Most of the rest is the 14 kit buffers that stand in for the sequencer's output stage in the whole-macro view, which the sequencer's own transistor run also counts, so the controller figure is high by about 0.07 uW at ff_hot.
- Longer core devices in the level shifters (L of 0.5 um for 0.13 um) doubled their core leakage at ff_hot (5.9 nA for 3.2 nA), because the thin-oxide gate leakage grows with area. We kept 0.13 um.
- The sequencer's leakage (0.93 uW) and the switch gate charge (about 0.7 uW at 3.2 V of storage) are what remain. The kit's standard cells come in one threshold flavour and have no power-gating or retention cells.
