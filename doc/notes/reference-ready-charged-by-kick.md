# Reference ready flag rose during the start-up kick

The first ready timer charged its capacitor from a PMOS mirror of VBP. The start-up kick pulled VBP down to about 0.7 V, so the mirror delivered microamps for about a microsecond and READY_H rose 0.1 us after EN_H, long before the unit current had settled.

We made the kick weak (0.5/100 um), hold the timer in reset while the start-up node is still high, and raised the timer capacitor to 1.4 pF with its detecting inverter tripping near VBN. A PMOS fed back from the inverter output snaps the capacitor to VCTL, so the timer current stops once READY_H is high. READY_H then rose 23 to 127 us after EN_H. That was behind the settling time at tt and at the slow corners but not at ff_hot, and the detector and the snapping PMOS were later replaced, as the notes on the ready flag's edge and on its timing at ff_hot describe.
