# Charge comparator HBTs stop the simulator while disabled

In the whole macro the charge comparator is disabled for most of the period. Its diode-connected npn13G2 devices then sit at zero current, and the runs stopped with "timestep too small" on Q1 or Q3 (at 80 us and at 663 us at tt). With self-heating on, the kit's model also prints "temperature limiting function received NaN"; with `selft=0` the failure stays. Pulling the diode nodes to VSS while disabled did not help either.

Each diode now gets a quarter-unit trickle from VBP (about 2.5 nA, sg13_hv_pmos w=0.5u l=5u), so no HBT is ever at zero current once the reference runs. A development run of the macro then went past both points, and the trip at tt stays at 3.2475 V. The cost is about 20 nW at 2.7 V, which takes the comparator over its 10 nW share of the controller budget.
