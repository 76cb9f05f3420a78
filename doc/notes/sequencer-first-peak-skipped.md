# First peak skipped with storage already full

With storage at the halt threshold at the first armed peak after reset, the sequencer skipped the drain and stayed in its hold. The design review (row V5) traced where this leads: the free pad had been released at an arbitrary point of its swing, so it falls to about -0.5 V on the drain junctions of the switches (11 to 22 nC).

FULL is still sampled and reported at every check, but it skips a drain only once a peak has been drained since reset (`paired`). The first armed peak is always drained, at a cost of at most about 11 nJ into a full store, and it leaves the free pad at the bottom of its swing, where the halt can keep it inside the rails. The testbench resets with storage full, drains the first peak, skips the second with HOLD_N kept and then ignores the falling pad that follows the skipped peak.
