# Tight abstol stops the macro at the pad nodes

With `abstol=1e-14`, which the detector's own bench needs for the reference start-up, the whole macro and the peak bench stopped with "timestep too small" on node PA at the release of SAFE and near a peak. The large bridge switches carry currents whose numerical noise is above 1e-14 A even when they are off.

The macro configurations use `abstol=1e-13`, which ran through the first drain, delivery, investment and dump in a development run, and the detector's reference start-up is instead held by the 1 pF capacitors on VBN and VBP in bias_reference.
