# Charge comparator stopped at an enable edge at ff_hot

A development version of the PNP reference stopped the halt testbench at ff_hot at 519 us, exactly at the rising edge of an enable, with "timestep too small" on Q1 (pnpMPA). Between enables the emitter of Q1 floated at −56 mV, pulled below ground through the gate capacitance of MNA when MGE took G to VSS, and V2B and B3 held 0.33 V and 0.42 V of charge.

NMOS switches of 1u/0.6u, gated by ENB, now hold V1, V2B and B3 at VSS while the comparator is disabled. The ff_hot run then completes, and so does every later corner run. A weaker start-up kick (1u/8u) also removed the stop, but the same run then reported a trip at 3.155 V, 140 mV below the static crossing, so the kick was kept at 1u/4u.

The clamps are now gated by SN rather than ENB, so they also hold the diode nodes through the kick (see the note on timestep too small on the PNP diodes at an enable edge).
