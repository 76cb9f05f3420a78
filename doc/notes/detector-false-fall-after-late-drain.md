# Detector flagged a rising pad as falling after a late drain

Once the latches were cleared while RUN_H was low, the peak bench at tt showed FALL_H rising 25 us after the release of HOLD_N, on a pad that was rising, and again in the following HOLD_P. The bench drains each pad 300 us after its true peak, so by the drain the pad is falling at about half its peak slope and the fall comparator has tripped. Holding IN at 0 V during the transfer does not reset that comparator in time. Its output OL is pulled up only by the IU/4 load into 0.1 pF, about 40 us a volt, so NL was still high at the release and the fall latch set at once.

A PMOS gated by RUN_H now holds OL at VCTL, its level for IN at 0 V, while the detector is off. After the release OL falls at the IU rate only if IN really is below the fall level, so a pad that is falling at the release is still flagged within about 40 us. The device can oppose only the IU pull-down of the comparator's second stage, and only until the held input has moved the first stage. The arm and fire comparators read below their levels at IN = 0 V and after a falling pad alike, so they need no such hold. With the change the peak bench found no FALL_H before the true peak in either hold, and the detector bench's error and falling case were unchanged.
