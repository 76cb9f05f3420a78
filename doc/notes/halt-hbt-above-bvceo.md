# Charge comparator leaked 300 nA while disabled

The first band-gap core used npn13G2 transistors with their collectors on PMOS mirror drains, about 2.3 to 3.3 V. That is above the kit's 1.6 V collector-emitter limit, and avalanche current into the base kept the core half on with EN_H low (about 300 nA at 3.3 V).

Every HBT is now diode-connected, so no collector sees more than a VBE. The delta-VBE is forced by an NMOS equalizer pair that sits on top of the two diodes, with its offset adding to the 54 mV of delta-VBE. The disabled current is now under 1 nA, most of it the bench's shunt resistors.
