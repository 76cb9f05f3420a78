# Detector offset against its firing level

The firing level is set by the width ratio of the fire pair, so the pair and the NMOS mirror under it set its offset. The kit gives a threshold sigma of 7 mV um for sg13_hv_nmos and 4.5 mV um for sg13_hv_pmos, over the square root of the gate area. The pair (9.2 and 8 um by 4 um) gave 0.74 and 0.80 mV, and each mirror device (2 by 4 um) 2.5 mV, so the fire level moved by about 3.7 mV at IN against a nominal level of about 5 mV. Near the peak IN falls by about 0.07 mV a microsecond, so one sigma moved the firing by about 55 us. This is why three peak bench samples fired 242 to 274 us after the peak (see the note on the peak detector late in the first hold).

We changed three things:

- The mirrors of all three comparators are 2 by 32 um (0.9 mV a device). They stay 2 um wide, so AA, AF and AL keep their capacitance and the chain its speed. The second-stage gates (1 by 1 um) now trip about 70 mV below balance on AF, which the first stage's gain takes down to well under a millivolt at IN.
- The wide device of the fire pair is 10.4 um, a level near +25% of the peak slope. The nominal firing moves from 139 to 83 us after the peak at tt, which also makes up for part of the chain's delay at the slow corners. The arm device is 10.8 um, so that arming still comes just above the fire level. The fall pair is unchanged (-20%).
- The comparators leave each hold settled (see the note on the detector input hold).

By the kit's figures the offset at IN is now about 1.6 mV, and the 20 seeds of the detector bench gave a sigma of 31 us in the firing time. A first try that also doubled the pairs (18.4 and 16 by 8 um) with 5 by 20 um mirrors slowed the first stage: the detector fired 170 us after the peak at tt, and at ss_cold PEAK_H had not risen when RUN_H fell 260 us after the peak.

| figure (schematic) | before | after |
| --- | --- | --- |
| peak_error, 20 samples at tt (harvester/peak) | 0.005 to 6.40% | 0.05 to 1.89% (sample 13), invested hold at most 0.70% |
| firing after the peak, 20 samples at tt (harvester/peak) | up to 274 us | 24 to 148 us |
| peak bench, nominal sample at tt | 1.69% and 0.69% | 0.61% and 0.22% |
| detector_error at tt, ss_cold, ss_hot, ff_hot (control/detector) | 1.56%, 4.50%, 2.07%, stop | 0.56%, 3.37%, 0.94%, 0.85% |
| firing after the peak, same corners | 139, 238, 161 us, stop | 83, 206, 108, -103 us |
| detector_error, 20 seeds at tt (control/detector) | 8 of 20 stopped | 0.02 to 1.80% |

At ff_hot the detector now fires 103 us ahead of the peak, which still lands within 0.85%.

The VCTL current of the detector is nearly unchanged (control/detector, schematic). Before the change ff_hot stopped at 513 us, so its figures come from the old detector in the deck with the new step control.

| corner | RUN_H low, bias up, before | after | running, before | after |
| --- | --- | --- | --- | --- |
| tt | 14.1 nA | 14.1 nA | 32.2 nA | 32.5 nA |
| ff_hot | 23.4 nA | 25.0 nA | 49.4 nA | 51.5 nA |
