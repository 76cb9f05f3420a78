# VDD detector threshold above the core supply

The first VDD detector in the supervisor stacked a diode-connected NMOS under the sensing NMOS to lift its threshold towards 0.8 V. At 5 nA both devices sit near their threshold voltage, so the stack needed 1.1 V at tt and 1.24 V at ss_cold, above the slow-corner core supply of 1.08 V, and SAFE_H was never released. We now use a single sg13_hv_nmos of w = 0.3 um and l = 20 um, which sinks the 5 nA pull-up at a VDD of 0.56 to 0.73 V over the corners (DC sweep, tt, ss at 0 and 70 C, ff at 0 and 70 C).
