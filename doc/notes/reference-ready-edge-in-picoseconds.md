# Reference ready flag switched in picoseconds

Whole-macro runs stopped with "timestep too small" at 76 to 80 us, at the step where READY_H left 0 V, naming a different node each time. The flag was an inverter that detected the timer capacitor near VBN, with a PMOS fed back from its output to snap the capacitor to VCTL. The inverter output carried only device capacitance and nothing limited the feedback current, so once the loop gain passed one the flag switched as fast as the step control allowed. The reference alone, started as in the macro (uic from zero, VCTL ramped over 10 us, EN_H at 20 us, gear, reltol 1e-4, abstol 1e-13, rshunt 1e12, itl4 100, an unconnected XSPICE bridge so that trtol is 1), did not stop. Its READY_H rose in 6 to 14 ns with time steps down to 0.16 ns. With trtol 7 the same edge took 102 ns under a 2 us step cap and 386 ns under a 5 us cap, so its width came from the step control and not from the circuit.

The timer capacitor (0.5 pF) is now compared with VBP by a PMOS matched to the reference's diode against a 2 IU pull-down, and the output stage and the feedback are fed from mirrors. Every node that the feedback passes has a MIM capacitor (RC, RB and the feedback source), and so does READY_H. RB falls at 2 IU into 54 fF, the feedback adds 4 IU into RC, and READY_H rises at 8 IU into 38 fF. Nothing in the flag draws current once RC has reached VCTL, and with EN_H low RC is held at 0 V, RB at VCTL and READY_H at 0 V. The mirror devices are 1u/2.5u units, because the first version with 2u/5u units loaded VBP enough to slow settling by up to 14 us at ss_hot.

Results on the schematic follow. The edge is 10 to 90% of VCTL. The step columns come from the macro-like start with trtol 1 and a 2 us step cap, counting the time points from 1 us before the edge to 1 us after it. The other columns come from the reference bench.

| corner | settle_us | ready_us | ready_edge_ns | points at the edge | smallest step |
|---|---|---|---|---|---|
| tt | 47.5 | 92.4 | 1305 | 65 | 15.1 ns |
| ss_cold | 68.8 | 128.8 | 1774 | 59 | 24.2 ns |
| ss_hot | 63.9 | 97.2 | 1312 | 64 | 19.8 ns |
| ff_hot | 34.0 | 57.0 | 868 | 72 | 9.5 ns |

Before the change the same start gave an edge of 6.5 to 13.6 ns and smallest steps of 0.16 ns (ff_hot) to 0.72 ns (tt). With trtol 7 (run at tt) or a 5 us step cap (run at every corner) the new edge moves by less than 1%. The stop itself has not been reproduced outside the macro, so a whole-macro run past 80 us is still needed to close it.
