# Sequencer leaks 680 nA at ff_hot

The netlist bench takes the sequencer's VDD current in HOLD_P after the reset count, averaged over 200 ns that start 125 ns after the last clock edge. It read 26.6 nA at tt and 679.8 nA at ff_hot (1.32 V, 70 C), against the 100 nA of the sequencer_idle row. At ff_hot that is 0.9 µW, more than the 0.5 µW of leakage that Harvester architecture (Budgets) assumes for the whole macro at that corner.

The sequencer has 139 standard cells of the kit's low-voltage devices and no power gating, and its current rises about 25 times from tt to ff_hot, as subthreshold leakage does. We have not split the current by cell, and no fix is made yet. Fewer or smaller cells, or a VDD switched off while the clock is stopped, would lower it. Until then the sequencer_idle row fails at ff_hot. The harvest bench already takes the sequencer's static current at the corner of its run, so its controller power carries this leakage.
