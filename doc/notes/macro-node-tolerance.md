# Whole-macro runs stopped at quiet commutations near 0 V

With the charge tolerance fixed, the harvest runs at tt stopped with timestep too small at commutations where nothing large moves: SAX opening at the end of a delivery with PA, LX and LY all within a millivolt of ground (2.1944 ms, node PA), the SAY driver's stack node (xsay_drv.x1) a clock earlier, or the SAX level shifter's output (SAX_H) at the end of the negative delivery. Which of these points stopped a run changed with the step cap (2 us against 1.7 us) and with chgtol (1e-16 to 1e-15), and itl4 10 did not help.

Every node named sat near 0 V, where ngspice's node tolerance is vntol alone, 1 uV by default, while PA carries the 22 nF transducer and the switch arrays. A rerun of the failing INVEST 0 run with vntol 1e-5 passed the point, as did reltol 2e-4 and trapezoidal integration. We keep gear and reltol 1e-4, and the whole-macro configurations set vntol to 10 uV, which is below every signal of the macro (the smallest, the detector's input, moves millivolts) and changes nothing for a node above 0.1 V, whose tolerance is set by reltol.

The command benches also repeat a run that still stops, with a step cap of 1.6 us and then 1.1 us, and print which attempt gave the figures. A step cap alone did not move the stop at the dump's LX change at ff_hot, which was a fault of the sequencer (see the note on the dump order).
