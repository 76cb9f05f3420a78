# Zero-current sensor drew microamps while disabled

With EN_H low the sensor's stage currents (MI2, MI3) are off and the auto-zero switch ties HOLD to OUT1, so OUT1 and OUT2 were held only by leakage. After a power-up from zero, OUT1 sat 20 mV below VSTO and OUT2 near 1.8 V at tt, and the long output inverter conducted. The sensor drew 1156 nA from VCTL at tt, 186 nA at ss_cold, 207 nA at ss_hot and 24 nA at ff_hot. The delivery bench reads its zcs_off figure right after the operating point, where gmin holds OUT2, so it showed 0.001 nA and could not fail.

MP_off now ties OUT1 to VSTO and MN_off ties OUT2 to VSS while EN_H is low, so M3 is cut off and the output inverter rests at its rails. Every node that drives a gate now has a driven level while disabled. SET_1 and SET_2 lie between off transistors and drive no gate. The sensor idle testbench powers the sensor up from zero with uic and averages the supply currents over 150 to 200 us:

| corner | VCTL before | VCTL after | VSTO after |
|---|---|---|---|
| tt | 1156 nA | 0.001 nA | 0.0004 nA |
| ss_cold | 186 nA | 0.00004 nA | 0.00001 nA |
| ss_hot | 207 nA | 0.005 nA | 0.003 nA |
| ff_hot | 24 nA | 0.14 nA | 0.03 nA |

The drain of MN_off adds a little capacitance to OUT2, and the delivery bench's residual at tt moved from 2.02% to 2.06% (about 0.4 ns later opening), with trip_delay_ns unchanged at 1.43.
