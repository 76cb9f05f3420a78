# Timestep too small on the PNP diodes at an enable edge

The halt testbench's ramp deck at tt, run by hand with 10 ns enable edges on the schematic, stopped with "timestep too small" on Q1 at the rising edge of an enable (399 us). The same deck ran through with 2 ns edges. At each enable, PG falls by about 3 V within 40 ns as the kick starts, and through the gate-drain capacitance of MP1, MP3 and MNB it pulled G, V1 and B3 50 to 90 mV below ground. The clamps MD1 to MD3 had just been released by ENB, so the emitters floated below their bases on nothing but capacitance. An earlier run of the first PNP version over mismatch stopped in the same way on Q2 (sample 1 at tt, 629 us). chgtol 1e-16 and abstol 1e-11 let that deck finish with 43 s and 26 s of CPU, and gmin 1e-11 and maxord 2 did not.

MD1 to MD3 are now gated by SN, so the diode nodes stay at VSS until the kick has ended and the core conducts. Their lowest point during an enable is now about -1 mV (G still dips by about 90 mV, which the equalizer's gate can take). The four corner runs and the 60 mismatch runs of the halt testbench (`signoff run signoff/control.toml`, schematic) then completed without a stop, and so did a tt run of the present testbench with 10 ns enable edges.
