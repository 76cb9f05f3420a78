# Peak detector late in the first hold of three mismatch samples

In the clean-clone CI run of commit f9e5de5 the peak bench at tt gave 0.005 to 6.40% over its 20 samples, and samples 3, 13 and 16 missed the 5% row (5.02%, 5.68% and 6.40%). Each miss is the first positive hold, whose swing runs from 0 to 0.94 V, the smallest of any hold. The detector fired there 242 to 274 us after the true peak, against about 140 us at the nominal sample. The invested hold of the same samples fired just as late but, with its 2.55 V peak, stayed under 2.4%.

The detector is unchanged since the CI run of commit 9d750f3, where all 20 samples gave 0.80 to 4.35%. The power stage ahead of it in the netlist gained devices (gate_driver_ny and the LY-gated stages), and we take that to have changed the mismatch draws that each sample gives the detector. This was not traced. The spread shows that the firing comparator's offset against its +14% threshold leaves little margin in the smallest hold.

Not fixed yet. The firing pair and its mirror (9.2 and 8 um by 4 um, 2 by 4 um) set the offset, so a larger pair, or a threshold that fires nearer the peak, is the first thing to try with the detector's mismatch run. The row stands in signoff/pending.
