# Zero-current sensor bias drifted through the delivery

The first cut of the zero-current sensor mirrored 50 unit devices from VBN and switched them with an NMOS in the drain. Each enable step coupled about 90 mV into VBN through the drain overlap, and the 10 nA diode needed microseconds to pull it back. The stage current therefore fell by half during a delivery, the first stage never came back below its balance point, and the 33 mA delivery did not trip at all.

We replaced the mirror with a local bias of its own: an rhigh resistor of about 390 kohm from VCTL into an NMOS diode, switched by a PMOS in series with the resistor. It settles in about 10 ns, adds no load to VBN, and its current rises with VCTL as the inductor slope does.

The local bias stays, but its resistor is now rppd. The rhigh current spread 3 to 1 over the corners against 1.33 to 1 for the slope, and it opened PBAT at 19% of the drain peak at ff_hot (see the note "Early trip followed the bias resistor, not the inductor slope").
