# Detector input hold timed in the storage domain

The sequencer kept its clock running 60 clocks after every transfer only to hold RUN_H low until the detector's input had settled (see the note on the detector released before the pads settled). The detector now times that hold itself from its bias current, so RUN_H can rise at the last switch change of a transfer and the clock can stop there.

When RUN_H rises, IU from a VBP mirror charges CHT (0.1 pF) on HT. A starved inverter whose pull-up is IU/4 against a pull-down of IU trips once HT passes about VBN, and its output HOLD falls. A second starved inverter makes RUNI from HOLD. HOLD takes the place of RUNB on the input clamp (MH) and on the clears of the three latches, and RUNI takes the place of RUN_H on the set gates ASB and SFB and on the seven PMOS that force the cleared state. While HOLD is high, AA and AF are also tied to their tails and AL to ground, which are their levels for IN at 0 V, so each comparator leaves the hold settled. When RUN_H falls, MHD empties CHT at once, MHF forces HOLD high and MRIF forces RUNI low whatever the bias, so the flags still drop with RUN_H as before. The timer draws no static current in either state. In the power-up case the highest flag with RUN_H low rose from 0.052 to 0.086 V at tt and to 0.17 V at ff_hot, because the seven PMOS now follow RUNI, which is pulled low only once RUNB is up.

| corner (detector bench, schematic) | hold after RUN_H rises |
| --- | --- |
| tt | 12.8 us |
| ss_cold | 20.2 us |
| ss_hot | 12.7 us |
| ff_hot | 6.6 us |
| tt, 20 seeds | 10.8 to 15.5 us |

The detector bench now drains PA to ground through a kit NMOS and releases it as RUN_H rises, and the peak bench raises RUN_H with the last switch change of each transfer. Neither shows a false flag or an early firing.

Two failures were met on the way:

- In the first cut the trip inverter's pull-up was IU, the same as its pull-down. HOLD then fell only once HT was near 2 V, and the hold lasted 33 us at tt. The pull-up is now starved to IU/4, so the trip sits near VBN.
- Without the comparator clamps, peak bench sample 16 fired in its first hold with PA at 0.09 V. The reference started with VBN 14% above its final value, which pulled AA and AF down to about 60 mV. They recovered only on the input device's excess current (about 0.4 nA at IN = 0), so DA and DF were still high when RUNI rose 12 us after the release at 100 us, and the arm latch set with IN at 0 V. With the clamps the same sample fired 128 us after the peak (1.41%).
