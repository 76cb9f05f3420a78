# The watchdog counted PBAT and PINV as one closure

The supervisor's watchdog ran while either PBAT or PINV was closed. Since the trip now hands LY from PBAT straight to PINV, the delivery and the investment after it form one closure of about 1.4 us at ff_hot (PBAT about 0.45 us, PINV INVEST plus the two to three clocks of the synchroniser), longer than the watchdog's 1.22 us there. In the invested period at ff_hot (harvest bench, schematic) the watchdog raised FAULT in the first investment, SAFE held the macro, and the period drew 21.6 nJ out of storage.

Fix: PBAT and PINV each have a timer of their own (rhigh and MIM as before), and either expiring trips the watchdog. The NOR that joins them uses 0.7 um PMOS of 2 um length in series, which keeps the trip time within 3% of the single timer (supervisor bench: 2.01 us at tt, 3.07 us at ss_cold, 2.61 us at ss_hot, against 2.07, 3.10 and 2.66 us before). The watchdog's spread over the corners is unchanged and still misses its bounds at ss_cold and ff_hot.
