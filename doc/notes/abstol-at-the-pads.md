# Tight abstol stops the macro at the pad nodes

With `abstol=1e-14`, which the detector's own bench needed for the reference start-up, the whole macro and the peak bench stopped with "timestep too small" on node PA at the release of SAFE and near a peak. The large bridge switches carry currents whose numerical noise is above 1e-14 A even when they are off.

The macro configurations now use `abstol=1e-13`. One development run with it (sequencer co-simulated in Icarus) went through the first drain, delivery, investment and dump, then stopped at 2.197 ms on the storage ammeter's branch. Later runs with the reworked detector stop at 80 us on a charge comparator HBT instead (see the note on the HBTs), so the choice of tolerance is not settled.
