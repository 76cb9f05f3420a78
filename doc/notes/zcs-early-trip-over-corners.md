# Early trip followed the bias resistor, not the inductor slope

The sensor opens PBAT when the drop across the replica of PBAT, carried by the first stage's current Ib, balances the drop across PBAT itself. The early trip is therefore Ib times the replica's drop over PBAT's, and it must equal the current that the inductor loses during the sensor's and driver's delay, VSTO/L times that delay.

With the real battery switch (5000u) and its driver in the delivery bench, the first cut opened PBAT with 2.66 mA of a 13.9 mA peak still flowing at ff_hot (19.1%), 0.65 mA at tt and -0.18 mA at ss_cold (delivery bench, 13.9 mA leg, schematic). Three causes were measured:

- The rhigh bias gave Ib of 2.7 uA at ss_cold, 4.3 uA at tt and 8.0 uA at ff_hot, 3 to 1, while VSTO/L changes 1.33 to 1.
- PBAT opened 37 ns (ff_hot) to 50 ns (ss_cold) after the static balance. Most of it was the first stage's output pole, loaded by the Miller capacitance of M3 at full size.
- As the sampling switch opened it left 0.03 mV (ss_cold) to 0.96 mV (ff_hot) on HOLD, which is 0 to 0.87 mA across PBAT's 1.1 to 1.7 ohm.

We changed four things:

- Ib comes from an rppd resistor of about 175 kohm off VCTL into the mirror diode: 7.0 uA at ss_cold, 9.5 uA at tt and 13.5 uA at ff_hot. It still spreads 1.9 to 1 because of the diode's VGS, and the rppd's own corners are 10%.
- The replica is 20u (1/250 of PBAT) and the VSTO tie MT is 26u, so the threshold is the difference of their drops, about 58 Ib. A larger Ib then sets the same early trip, which keeps the comparator fast.
- M3 and its load are a quarter of M2 and of the mirror diode. The delay from the static balance to the opening is now 23 ns (ff_hot) to 29 ns (ss_hot), 0.68 to 0.73 mA of inductor current.
- The sampling switch is 0.6u with a 0.3u dummy, and the hold capacitor is 1 pF. The charge left on HOLD is 0.08 mV at tt, under 0.1 mV at ss and 0.31 mV at ff_hot.

Note that the delay is shortest where VSTO is highest, so the early trip that the four corners need is nearly the same current, 0.68 to 0.73 mA. The remaining spread comes from Ib, which spreads 1.9 to 1 where strict proportion to VSTO would be 1.33 to 1, and from the switch charge at ff_hot.

HOLD starts each enable at VSTO and must slew by VSG of M2, about 0.8 V, within the four auto-zero clocks. At ss it settles only in the last 20 ns, so a larger hold capacitor needs more stage current.

| corner | 13.9 mA | 15 mA | 33 mA |
| --- | --- | --- | --- |
| tt | -0.08 mA (0.54%) | -0.07 mA (0.46%) | +0.01 mA (0.02%) |
| ss_cold | -0.27 mA (1.95%) | -0.27 mA (1.78%) | -0.21 mA (0.63%) |
| ss_hot | -0.28 mA (2.03%) | -0.28 mA (1.85%) | -0.22 mA (0.67%) |
| ff_hot | +0.34 mA (2.46%) | +0.35 mA (2.32%) | +0.45 mA (1.35%) |

The table gives the inductor current when PBAT opens, and its share of the drain peak (interface/delivery, schematic). Over 20 mismatch seeds at tt the worst leg of each seed gave 0.19 to 1.28%.

The storage voltage was also crossed with the process corners, outside CI (interface/delivery with `--at vdd`, schematic). The worst leg stayed within 1.2%:

| corner and storage | current at the opening, 13.9 mA leg | worst leg |
| --- | --- | --- |
| ss_cold at 3.3 V | -0.03 mA | 0.23% |
| ss_hot at 3.3 V | -0.04 mA | 0.32% |
| tt at 2.4 V | -0.17 mA | 1.19% |
| tt at 3.3 V | +0.15 mA | 1.08% |
| ff_hot at 2.4 V | -0.02 mA | 0.21% |

In the whole macro we ran the harvest bench's two period decks one at a time, outside CI, from the netlist that signoff writes for that bench (schematic). PBAT opened after the first drain with +0.13 mA of 14.18 mA at ff_hot (0.92%, against 15.1% before) and -0.17 mA of 13.93 mA at tt (1.20%, against 3.3%). After the invested drain it was +0.17 mA of 38.4 mA at ff_hot and -0.14 mA of 35.2 mA at tt. The period without investment at ff_hot stopped at 2.436 ms on the first settings, with timestep too small on an HBT of the charge comparator, and finished with the bench's second settings (step cap 1 us). ss_cold and ss_hot were not run in the whole macro.
