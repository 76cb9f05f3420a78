# XSPICE devices doubled the time points of the whole macro

Any XSPICE device in a deck (the gated bench clock, the d_cosim sequencer and its bridges) makes ngspice cut trtol to 1 for the whole circuit. A transfer then took about 59 time points a clock at 11 Newton iterations a point, and each break-before-make gap 300 to 700 points.

The whole-macro configurations set `xtrtol=7` in their ngspice init lines (signoff/common/macro.toml), which restores the usual truncation tolerance. Each harvest run also stops once its window has ended: a `stop when` on the inductor current halts the run at the first drain, the window's end is computed from it, and the run resumes to that time. The startup runs stop 20 us after their first drain.
