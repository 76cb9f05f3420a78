# Block benches at the crossings

Written by make crossings from signoff sim runs on the schematics, at ss_cold and at the corners of signoff/crossings/corners.toml (ff_hot_low, ss_bcs and ff_wcs). Mismatch samples are left out. Each table gives the worst of the four corners.

## control: reference detector halt

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IU within 5% of its final value after EN_H rises | at most 200 | 68.849 | us | ss_cold | 38.497 | 68.849 | met on the schematic |
| pad voltage below its peak when PEAK_H rises | at most 5 | 3.3672 | % | ss_cold | 0.095713 | 3.3672 | met on the schematic |
| FALL_H and no PEAK_H on a pad that falls after release | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| no FALL_H on a pad that rises from a drain released with RUN_H | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| RUN_H rising to the end of the detector's own input hold, against the 60 clocks that the pads need to settle after a transfer | at least 3.75 | 6.5218 | us | ff_hot_low | 6.5218 | 20.18 | met on the schematic |
| lowest storage voltage that raises FULL_H within one enable | at least 3.22, at most 3.3 | 3.2497 | V | ff_hot_low | 3.2497 | 3.2647 | met on the schematic |

## interface: level_shift sensor_idle delivery

signoff sim exit status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core to storage delay into 50 fF | at most 20 | 2.4004 | ns | ss_cold | 1.5797 | 2.4004 | met on the schematic |
| VCTL current of level_up with its input static | at most 1 | 0.034984 | nA | ff_hot_low | 1.5168e-05 | 0.034984 | met on the schematic |
| inductor current when PBAT opens as a share of the drain peak, worst of the 13.9, 15 and 33 mA legs | at most 10 | 1.9534 | % | ss_cold | 0.21111 | 1.9534 | met on the schematic |
| drain peak of every delivery leg against its nominal, so that each leg is a real drain | at most 3 | 0.39176 | % | ss_cold | 0.080454 | 0.39176 | met on the schematic |
| sensor VCTL current with EN_H low, averaged over 150 to 200 us of a transient from power-up | at most 1 | 0.053383 | nA | ff_hot_low | 4.1858e-05 | 0.053383 | met on the schematic |

## power: switch supervisor

signoff sim exit status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SAX, worst over PA from 0 to 1.2 V, where the drain current is smallest at the top | at most 5 | 4.09 | ohm | ss_cold | 1.3277 | 4.09 | met on the schematic |
| SBX transmission gate, worst over PB from 0 to 2.6 V or storage less 0.2 V | at most 3 | 2.8319 | ohm | ss_cold | 1.0768 | 2.8319 | met on the schematic |
| SAY and SBY, worst over 0 to 0.2 V | at most 2.5 | 1.4223 | ohm | ff_hot_low | 1.0635 | 1.4223 | met on the schematic |
| NX, worst over 0 to 0.2 V | at most 2.5 | 1.3772 | ohm | ff_hot_low | 1.0363 | 1.3772 | met on the schematic |
| NY at 0 V, the grounded pad's return while a drain lifts LX to the free pad | at most 4 | 2.5347 | ohm | ff_hot_low | 1.9493 | 2.5347 | met on the schematic |
| PBAT with LY at storage | at most 2.5 | 1.7123 | ohm | ss_cold | 1.1707 | 1.7123 | met on the schematic |
| PINV with LY at storage | at most 6.5 | 4.7563 | ohm | ss_cold | 3.252 | 4.7563 | met on the schematic |
| off PBAT and PINV with LY at 0 V | at most 100 | 26.561 | nA | ff_hot_low | 0.0052938 | 26.561 | met on the schematic |

Rows that a run gave no value for:

- vctl_current_vdd_off, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- safe_vdd_off, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- safe_released, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- vdd_rise_trip, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- vdd_fall_trip, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- watchdog, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- no_fault_legal, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- safe_on_fault, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- fault_held, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- fault_cleared, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- safe_rearmed, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- safe_not_ready, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
- supervisor_idle, not measured: 1 of 4 runs gave no value: at ff_hot_low, the measure t_fault found nothing, and other figures rest on it
