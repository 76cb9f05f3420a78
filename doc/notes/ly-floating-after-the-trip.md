# LY floated for two to three clocks after each PBAT opening

When the zero-current sensor opened PBAT, LY had no path until NY closed through the sequencer's synchroniser, two to three clocks later. With the 0.45 mA residual at tt it rang to VSTO + 0.39 V for 17 ns and down to -0.46 V for up to 134 ns. After DELIVER_P with INVEST above 0, NY then opened again under the residual before PINV closed.

Fix: LY gets its next path in the storage domain at the trip. With PINV requested (the sequencer requests it from the second clock of DELIVER_P when INVEST is above 0), PINV's driver closes on TRIP_H, so LY passes from PBAT to PINV without leaving VSTO, and INVEST is counted from the synchronised trip. Otherwise NY's driver (gate_driver_ny) closes on TRIP_H. Its interlock against PBAT_G and PINV_G sits in the last stage, so TRIP_H arms the chain while PBAT is still opening. The sequencer keeps the sensor enabled one clock after it raises NY or starts INVEST, so TRIP_H never falls before the clocked request has taken over.

The first cut of gate_driver_ny kept the old interlock (a NAND whose threshold sits near VCTL - Vtp, then two inverters into the last stage). LY still rose 0.29 V above VSTO with no residual and 0.48 V with +1.6 mA, because PBAT's gate rising from 2.0 to 2.7 V couples LY up through PBAT's 5 mm of gate-drain overlap before NY closes. A NAND with a threshold near VCTL/2 that drives the last stage directly brought this to 0.08 V and 0.09 V (power-stage runs at tt by hand, 15 mA drain, trip timed ±60 ns around the current's zero), but the drain bench still gave VSTO + 0.30 V at ss_cold with +1.4 mA. Its NMOS pair, widened from 40 to 80 um, lowers the threshold towards 1 V and pulls the last stage's interlock device faster: VSTO + 0.15 V at ss_cold and 0.06 V at tt with +1.6 mA (same runs by hand). PBAT then still conducts for a few hundred picoseconds while NY closes: at tt up to 17 mA flows out of storage for about 0.2 ns, and over the 10 ns after the trip storage gains 20 pC net. The PINV path kept LY within VSTO + 0.03 V.
