# SAFE entry during a drain: the order at LX

The first cut of the safe-entry cell kept NX on its own driver's SAFE input, as before, and sent only the four pad switches through the cell. In the safe_entry bench at tt, with SAFE raised 1.2 us into a drain of PB from 2.6 V (1.87 V and 26 mA at the time), NX closed about 0.4 ns before SBX's NMOS half had opened. PB was shorted to ground through SBX and NX, the charge returned through NY, LY and SAY, and PA, the grounded pad, fell to -0.41 V (-0.32 V with SAFE at 2.2 us, near the current's peak).

Sending NX through the cell as well, with the same delay as SBX, removed the overlap but left a gap. LX then swung from 1.9 V to below ground at about 2.7 V/ns and reached -0.70 V on NX's body diode before NX's gate had risen. A fixed skew between the two cannot fit every point of a drain, because LX has to travel the whole free-pad voltage early in a drain and almost nothing near its end.

The cell now orders the X side by the switches' own gates:

- the grounded pad's X switch closes at once under SAFE, so LX is caught through it, the grounded pad and its Y switch, and the inductor current circulates without passing through ground;
- a closed X switch of the free pad opens only once the grounded pad's X gate is high, so any overlap connects the two plates through LX and keeps both pads between them;
- NX closes only once the free pad's X gate is low.

With this order the six cases of the bench stay within -0.15 V and VSTO + 0.09 V at the four corners (`signoff sim` of safe_entry at each corner, schematic). The short overlap costs a little of the free pad's charge, which the soft discharge would have lost anyway.
