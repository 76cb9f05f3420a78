# Whole-macro runs stopped at quiet commutations near 0 V

With the charge tolerance fixed, the harvest runs at tt stopped with timestep too small at commutations where nothing large moves: SAX opening at the end of a delivery with PA, LX and LY all within a millivolt of ground (2.1944 ms, node PA), the SAY driver's stack node (xsay_drv.x1) a clock earlier, or the SAX level shifter's output (SAX_H) at the end of the negative delivery. Which of these points stopped a run changed with the step cap (2 us against 1.7 us) and with chgtol (1e-16 to 1e-15), and itl4 10 did not help.

Every node named sat near 0 V, where ngspice's node tolerance is vntol alone, 1 uV by default, while PA carries the 22 nF transducer and the switch arrays. A rerun of the failing INVEST 0 run with vntol 1e-5 passed the point, as did reltol 2e-4 and trapezoidal integration. A vntol of 10 uV is below every signal of the macro (the smallest, the detector's input, moves millivolts) and changes nothing for a node above 0.1 V, whose tolerance is set by reltol.

Every setting we tried still stopped somewhere in some runs, at a point that moved with the setting, so vntol stays at its default and the command benches repeat a run that stops once with chgtol 2e-16 and vntol 10 uV, and print which attempt gave the figures. In the last harvester run this rescued the invested period at ss_cold. A step cap alone (2, 1.6 and 1.1 us) did not move the stop at the dump's LX change at ff_hot, which was a fault of the sequencer (see the note on the dump order), and at tt and ff_hot the whole-macro runs still stop in both attempts.
