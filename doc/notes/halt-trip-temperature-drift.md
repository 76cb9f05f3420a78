# Halt trip moved 80 mV over temperature

The first reference had R2/R1 = 10.9, chosen for a VBE slope of -2 mV/K. At the microamp current used here the diode slope is only about -1.25 mV/K, so the reference rose 1.45 mV/K and the trip moved from 3.23 V at ss_cold to above 3.35 V at ff_hot. We reduced R2 to 248 um of rhigh (R2/R1 = 6.5). The reference is now 1.040 V within 3.5 mV from 0 to 70 C, and the divider was set for 3.25 to 3.26 V.
