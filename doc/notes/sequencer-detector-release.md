# Detector was released before the pads settled

Four clocks after the dump into HOLD_N, 0.84 mA still flowed through SAY and NY, and the detector's input stepped by -88 mV when it was released, so its first falling flag in that hold was a true response to the step. The settle at the start of every hold lasted only 4 clocks (250 ns).

DET_RUN now rises 60 clocks (3.75 us) after the edge that enters each hold, counted with the clock running, and the clock stops at that edge. The same count follows a swap and a skipped check. Only the first release after reset keeps its 5 clocks, because no transfer precedes it. Each transfer into a hold now costs 56 more clocks, about 112 a period. The testbench checks the count of every release.

The settle has since moved into the detector, which holds its own input for 6.6 to 20.2 us after RUN_H rises (see the note on the detector input hold). DET_RUN now rises on the first clock of each hold, so the clock stops one clock after the last switch change of a transfer, and about 118 fewer clocks run in a period with investment. The first release after reset keeps its 5 clocks, and the testbench checks a release of one clock after every transfer.
