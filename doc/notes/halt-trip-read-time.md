# Trip moved with the time at which FULL_H is read

The comparator's reference restarts from zero at every enable, so VR approaches its final value from an overshoot of about 0.6 V and FULL_H can only rise once VR is within the overdrive of VD. At 3.30 V, 33 to 49 mV of storage above the trip, FULL_H rises 720 to 800 ns after EN_H over the four corners. On the halt testbench (`signoff sim`, schematic), a reading window of 1.5 us after EN_H gave trips 15 mV (tt) and 19 mV (ss_cold) lower than a window of 0.9 us.

The sequencer samples FULL one clock before its 16-clock check ends, 937.5 ns after it raises the enable, and the level shifters take 2.4 ns up and 1.4 ns down at ss_cold. The halt testbench therefore counts FULL_H only within 0.9 us of EN_H, and the divider was centred with that window. Tail current (2 to 4 uA), shorter loads and a smaller input pair moved the decision by less than 70 ns, because the time is set by the core's recovery from the kick, not by the comparator.
