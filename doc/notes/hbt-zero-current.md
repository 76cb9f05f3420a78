# Charge comparator HBTs stop the simulator while disabled

In the whole macro the charge comparator is disabled for most of the period. Its diode-connected npn13G2 devices then sit at zero current, and runs stopped with "timestep too small" on Q1 or Q3 (at 80 us and at 663 us at tt). With self-heating on, the kit's model also prints "temperature limiting function received NaN". With `selft=0` the failure stays, and pulling the diode nodes to VSS while disabled did not help either.

Each diode now gets a quarter-unit trickle from VBP (about 2.5 nA, sg13_hv_pmos w=0.5u l=5u), so no HBT is at zero current once the reference runs. The trip at tt stays at 3.2475 V. With `abstol=1e-12` a development run then went past both points, but with the macro's `abstol=1e-13` it still stops at 80 us on Q1, so this failure is not fixed. The trickle also costs about 20 nW at 2.7 V, which takes the comparator over its 10 nW share of the controller budget.

The three HBTs have since been replaced by pnpMPA diodes and the trickles removed (see the note "Charge comparator reference on substrate PNP diodes").
