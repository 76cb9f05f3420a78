# Pads beyond the rails at the drain bench's high-current commutations

The drain bench now drives the power stage through every commutation in the sequencer's phase order, and it also runs the LY changes at about 5 mA and 40 mA. Two of those high-current runs take a pad more than 0.3 V below ground. Every commutation at the currents that a 1.0 V drain or INVEST 12 produce stays above -0.13 V and below VSTO + 0.3 V at all four corners (power/drain, schematic).

| run | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| drain of PA from 2.7 V (2.4 V at ss), current at the LY change | 33.1 mA | 27.8 mA | 27.9 mA | 36.5 mA |
| same, lowest PB after MAKE_P | -0.45 V | -0.48 V | -0.50 V | -0.19 V |
| same, time below -0.3 V | 234 ns | 251 ns | 258 ns | 0 ns |
| investment of 37 mA into DUMP, lowest LY | -0.065 V | -0.44 V (-0.28 V) | -0.56 V (-0.42 V) | -0.067 V |
| same, time below -0.3 V | 0 ns | 0.12 ns (0 ns) | 0.20 ns (0.12 ns) | 0 ns |

Figures in parentheses are from the rerun after NY's interlock threshold was lowered (below).

## Drain from a high PA

SAX is an NMOS whose gate is driven from VCTL, so it conducts poorly once LX rises to within a threshold of VCTL. A drain of PA from 2.7 V is therefore throttled at its start, reaches only 28 to 36 mA at the LY change, and is not finished when QUARTER 38 ends. At tt, 0.74 V is still on CP when NX closes at MAKE_P. SAX and NX then short PA to ground, and the other plate drives PB below ground until the charge has returned through SBY, LY and NY, about 250 ns. The same drain of PB through SBX, a transmission gate, reaches 37.6 mA at tt.

In normal operation only PB is precharged by the dump, and PA swings by the transducer's own charge alone. The SAX row of the switch bench is held from 0 to 1.2 V of PA. A PA drain from 2.4 V or more is therefore outside the range that SAX was sized for, but nothing in the macro limits PA to that range. A transmission gate for SAX, like SBX, would make the PA drain the same as the PB drain. It is not built.

## LY caught late after PINV opens at ss

With 37 mA of investment (26 INVEST clocks at 2.4 V), LY falls from storage to below ground before SAY or NY conducts, and reached -0.56 V at ss_hot before they closed (-0.42 V after the change below). The gap from the PINV gate (0.6 V under storage) to the first of the SAY and NY gates (0.6 V) was 0.20 ns at ss_cold and 0.24 ns at ss_hot. Both gates are pulled about 0.3 V below ground through their drain overlap while LY falls and their last stages wait on the interlock, so each starts its rise from below ground. The sequencer stops INVEST at 12 clocks, which gives 21 mA at ss, and there LY stays above -0.04 V. A faster last pull-up in gate_driver_ny or gate_driver_y would give margin beyond that, but it is not sized yet.

## Margin after each trip on the NY path

At ss_cold LY rose to VSTO + 0.299 V after PBAT opened on the NY path with +1.4 mA left in the inductor, 1 mV under the bound, and to VSTO + 0.21 to 0.26 V with -1.4 mA or with almost no current left. The rise did not follow the residual's sign, because it came from PBAT's gate rising through its last 0.7 V and coupling LY up through PBAT's gate-drain overlap before NY closed. NY's interlock NAND (gate_driver_ny) was widened from 40 to 80 um, which lowers its threshold towards 1 V and pulls the last stage's interlock device faster. The rerun gave VSTO + 0.15 V at ss_cold, 0.12 V at ss_hot, 0.06 V at tt and 0.05 V at ff_hot, and it also raised the lowest LY at 37 mA into DUMP (the table). At tt up to 17 mA flows out of storage for about 0.2 ns while NY closes, with storage gaining 20 pC net over the 10 ns after the trip (power-stage runs by hand).
