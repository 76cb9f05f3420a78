# Detector fired on a rising pad at slow corners

The arm latch was set by the arm comparator alone, and the peak latch by the armed state with the fire comparator low. At ss_hot the fire comparator crossed its level later than the arm comparator on a rising pad, so the peak latch saw an armed detector with the fire output still low and PEAK_H rose 1.5 ms early. The arm latch is now set only when both the arm and the fire comparators are above their levels.
