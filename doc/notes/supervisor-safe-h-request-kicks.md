# SAFE_H kicked by every driver request

Whole-macro runs at tt stopped with "timestep too small" in the second half period, at a clock edge whose request opens or closes a bridge switch. With INVEST 8 the run stopped at 3.94478 ms on SAFE_H, at the edge that opens SBX after the second PBAT opening. The bench's INVEST 0 period stopped at 3.94359 ms on SAX_H, at the edge that closes NX. Both runs used the first settings (the options of the macro configuration and a 2 us step cap).

SAFE_H stays at 0 V through a normal run. It is held there by the supervisor's 4/0.6 um output NMOS, and it carried nothing but the SAFE_H inputs of the nine drivers, 168 fF small-signal at 0 V, with no wire load. While SAFE_H is low, the PMOS on SAFE_H in each driver's input gate conducts between that gate's internal nodes, and its channel and the NMOS overlaps couple every request edge into SAFE_H. In the macro SAFE_H swung by 40 to 68 mV at every commutation, the most at the edge that closes SBY and NY together. Near 0 V a node converges on vntol alone (1 uV).

We added 1 pF of MIM capacitance (26 x 26 um) from SAFE_H to VSS inside the supervisor. The kicks measured on the power stage and the supervisor alone, with 0.3 ns request edges at tt, follow.

| request edge | no capacitor | 300 fF | 1 pF |
|---|---|---|---|
| SAX, SBX or NX driver, rising | -48 mV | -29 mV | -15 mV |
| SAX, SBX or NX driver, falling | +29 mV | +18 mV | +12 mV |
| SAY, SBY or NY driver, rising | -20 mV | -17 mV | -11 mV |
| SAY, SBY or NY driver, falling | +29 mV | +19 mV | +12 mV |

In the macro the largest kicks are now +25 and -23 mV. SAFE_H's release edge at power-up takes 3.1 ns (90 to 10%) instead of 1.1 ns.

## Results at tt

Every run below uses the first settings unless a step cap of 1 us is given. CPU time is ngspice's analysis time.

| run | before | after |
|---|---|---|
| INVEST 8 | stopped at 3.94478 ms on SAFE_H, 717 s, 33,164 points (6,762 rejected), 189,916 iterations | finished, 912 s, 38,581 points (7,546 rejected), 122,333 iterations |
| INVEST 8, 1 us cap | stopped at 2.19364 ms (design review, W6) | finished, 999 s, 40,960 points (7,461 rejected), 126,833 iterations |
| INVEST 0 | stopped at 3.94359 ms on SAX_H, 526 s, 23,984 points | finished, 777 s, 33,060 points (6,482 rejected), 104,177 iterations |
| INVEST 12 | finished | finished, 1013 s, 38,943 points (7,557 rejected), 123,952 iterations |

The harvest bench itself (signoff sim at tt) finished both periods and its sequencer run on the first attempt, in 2,274 s of CPU over the three runs. Its figures are those of the last CI run within rounding (net 17.0 and 33.0 nJ, gain 1.94, efficiency 67.7%, precharge 1.25 V, PB peak 2.25 V, lowest pad -0.44 V on LX), except the zero-current residual, now 4.1% from the INVEST 0 period that used to finish only on tighter tolerances. The supervisor bench at tt is unchanged (watchdog 2.07 us, VDD fall trip 0.38 V).

## What is left

The capacitor does not remove the stops at request edges. ngspice names the first node, in equation order, that fails its convergence test, so the node named need not be the cause. A trial with a 300 fF wire estimate on SAFE_H added to the 1 pF stopped at 2.19435 ms on PA, at the edge that opens NY for the investment, and with a 1 us cap at 3.94481 ms on VCTL, at the same SBX opening as the first stop. The next suspects are the request chain itself (the level_up latches switching on their device capacitance alone at the Icarus view's 0.2 ns edges) and the drivers' input gates, whose internal nodes are what kicks SAFE_H. A wire estimate for SAFE_H belongs with those changes.

## With the storage-domain commutations

After the LY changes moved into the storage domain (the notes on the LY gaps and on LY after the trip), INVEST 8 at tt had already finished on the first settings without the capacitor, in a run by hand with the Icarus view. With the capacitor, SAFE_H's 300 fF wire estimate and the XSPICE view, INVEST 8 at tt finished on the first settings again (esto 33.4 nJ, every pad within -0.11 V and VSTO + 0.06 V; run by hand, about 18 minutes on a loaded machine, CPU time not recorded), and so did the harvest bench at every corner.
