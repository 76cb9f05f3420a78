# Investment ended with an LX change during the LY slew

At the end of INVEST the sequencer opened PINV, closed SAY and NY and also closed SBX at the same edge, then opened SAX and NX one clock later. The storage-domain drivers make a gap between PINV opening and SAY and NY closing, and LY slews in that gap. The LX side must stay as it was in INVEST until LY has reached ground, because NX is then the only path for the inductor current at LX. The design review (row V3) found that an LX change in that gap (NX and SAX opening with PINV) leaves the current only SBX into PB, and that LX and both pads then rise at 0.44 V/ns at ff_hot and clamp at 3.9 V on the well diode of SBX.

The LY change now comes first. At the edge that ends INVEST, PINV opens and SAY and NY close, and nothing moves at LX. The dump make phase therefore has SAX, SAY, NX and NY closed, the same pattern as the INVEST 0 path into HOLD_N, and `to_hold_n` tells the two apart.

A first version then closed SBX and opened SAX and NX at the same edge. In the whole-macro harvest run at ff_hot, NX and SAX opened ahead of SBX, the 24 mA of investment current had no path at LX, and the run stopped with timestep too small at that edge whatever the step cap (2, 1.6 and 1.1 us). SBX now closes one clock before SAX and NX open (the dump join, SAX, SBX, SAY, NX and NY closed), which is a make-before-break between two nodes at 0 V. The testbench allows SAX with SBX only in that phase.
