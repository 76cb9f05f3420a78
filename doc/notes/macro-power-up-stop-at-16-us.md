# Whole-macro runs stopping at 16.2 us of the power-up

In a clean-clone CI run of commit 9fbaf5c (stopped by hand after its harvester configuration), the first with the sequencer reset from the safe-entry cell, both tt periods of the harvest bench stopped on a small timestep at 16.19 us on all four settings of the whole-macro list, naming the charge comparator's substrate PNP (xchg.xq1). The core supply ramps from 15 to 17 us, and the sequencer view's reset asserts as its SAFE input passes half that supply at about 16.1 us. The stop did not move with the step cap, the tolerances or trapezoidal integration, and it came back the same when the deck was run again with the configuration's own ngspice settings. The hold_entry bench at tt had stopped at the same point on its first two settings before it finished on the third.

Run again from the same deck, the INVEST 0 period passed that point with gmin 1e-14 in place of ngspice's 1e-12 and with the step capped at 0.5 us, and the INVEST 12 period with gmin 1e-14; abstol 1e-12 and maxord 2 were also tried on the INVEST 0 period and stopped at 104 us and at 16.19 us. The list of settings now ends with gmin 1e-14 and then a 0.5 us step cap. The cause inside the comparator at that instant was not traced.
