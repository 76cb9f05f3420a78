# Whole-macro operating point fails

The first whole-macro run spent over four minutes in the operating point, went through dynamic gmin, true gmin and source stepping, and fell back to a transient operating point. A transient operating point leaves the latches of the sequencer, the supervisor and the detector in arbitrary states.

Every whole-macro bench now starts with `uic` from zero. The storage source ramps up over the first 10 us and the core supply at core_on, so the run is a power-up in which the supervisor holds SAFE and EN low holds the sequencer in reset until the bench raises EN.
