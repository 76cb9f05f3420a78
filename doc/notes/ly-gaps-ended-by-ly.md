# LY gaps overshot the rails at large currents

The three changes that interrupt inductor current (into DELIVER_P, into DELIVER_N, INVEST into DUMP) made their gap at LY with a fixed delay: PBAT's driver waited for the NY, SAY and SBY gates to fall below Vtn and then ran its own five stages, and the Y drivers waited for PBAT_G and PINV_G to rise near VCTL - Vtp and then ran four. LY carries only about 5 pF, so it swings the whole rail in 0.4 ns at 30 mA, and the 1.2 to 1.4 ns gap left it on a junction. In the invested period at tt LY reached VSTO + 0.92 V into DELIVER_N (31.1 mA) and -0.78 V at INVEST into DUMP (19.8 mA).

A power-stage bench at tt that drives the requests with PWL sources in the sequencer's order (run by hand, not committed) gave, with the old drivers:

| change | 5 mA | 15 mA | 27 to 33 mA | 37 mA |
| --- | --- | --- | --- | --- |
| into DELIVER_P, LY above VSTO | +0.01 V | +0.23 V | +0.93 V | |
| INVEST into DUMP, lowest LY | 0.00 V | -0.73 V | -0.91 V | -1.02 V |

Fix:
- The sequencer requests PBAT in the clock that closes NX (MAKE_P, MAKE_N), one clock before the Y switches open, so PBAT's driver is armed when the gap starts. Its last pull-down is in series with an NMOS gated by LY, so PBAT closes at full strength as soon as LY has swung up. A weak path behind the old interlock on the Y gates closes it in tens of nanoseconds if LY cannot swing.
- The sequencer requests SAY and NY one clock before PINV opens (INVEST_MAKE). The last pull-up of the SAY and SBY drivers is in series with a PMOS gated by LY, so SAY closes at full strength once LY has swung down. A weak path behind the PBAT_G and PINV_G interlock closes it when LY stays high, as under SAFE.

With the new drivers the same bench gave LY at most VSTO + 0.04 V into DELIVER_P from 5 to 33 mA, and no lower than -0.06 V at INVEST into DUMP from 5 to 37 mA. At 5 mA PBAT now closes with LY at about 1.3 V and pulls it up the rest of the way, which costs about 10 pJ. The drain bench covers these changes at every corner.
