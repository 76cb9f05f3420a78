# Detector bench stopped where a starved stage switched

The detector bench stopped with timestep too small on VBN at ff_hot (513 us) and in 8 of its 20 mismatch seeds at tt (seeds 3, 5, 7, 8, 9, 12, 15 and 20, between 21 us and 2.15 ms). Every stop fell where a starved stage of one of the detectors was crossing over: the fire chain (NF) and the fall chain (NL) near the arming, the arm gate ASB, or all four comparator outputs settling while the reference started. The deck allowed steps of 10 us and left chgtol at ngspice's default of 1e-14 C, about a tenth of the charge that a 0.1 pF node moves in a full swing, so the truncation-error control did not see these nodes. In seed 7 the last two accepted steps were 10 us long while OF rose by 0.25 V a step. After the stop every device in the deck reported NaN for its operating point. The retries start from the failed iterate, so once it held NaN no smaller step could converge. VBN was only the first node named.

None of these removed the stops:

- An rhigh and MIM filter on VBN and VBP inside the detector (2 Mohm and 0.6 pF). Six of the first 13 seeds stopped.
- Local mirrors from VBN and VBP into the detector's own diodes at IU/4, with and without 0.5 pF on them. The nominal tt run stopped at 2.04 ms, and 7 of the 8 failing cases still stopped.
- The reference's 1 pF on VBN and VBP taken out. ff_hot passed, and 5 of 8 seeds still stopped.
- itl4 50, reltol 1e-3 or KLU.

Ideal buffers between the reference and both detectors let every failing case through. This only shows that the stops need bias lines that can move within an iteration, which every real bias line can.

Fix: the deck now takes the whole-macro benches' step cap of 2 us and their chgtol of 3e-16, with itl4 100 (see the note on whole-macro runs that stopped where a starved node switched). With the old detector, chgtol alone let 8 of the 9 failing runs through, and with both settings ff_hot and seeds 3, 7 and 9 ran to their end as well. The reworked detector runs at all four corners and over the 20 seeds at tt without a stop. A run at tt now takes about 40 s of CPU (21 s before).
