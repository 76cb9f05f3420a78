# Detector comparators never tripped

The input pairs of the detector are PMOS with their gates at ground (IN sits at 0 V). With the pair bulk tied to the common source, the tail node was only about 0.55 V, so the first-stage output could not rise above about 0.47 V and the second-stage NMOS never sank its load current. The thresholds moved by about 15 mV and the arm comparator stayed high.

We tied the pair bulk to VCTL, which raises the tail node to about 1.1 V, and sized the second-stage NMOS so that it trips with the first stage balanced.
