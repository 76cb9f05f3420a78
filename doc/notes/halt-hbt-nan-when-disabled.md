# Charge comparator stalled with NaN after a long disabled stretch

With EN_H low for 300 us and a 10 us step limit, the halt testbench stopped at the first enable with "The temperature limiting function received NaN" on Q3 and then "timestep too small". The kit's npn13G2 subcircuit adds a thermal node (rth and cth) for self-heating, and at zero collector current its temperature update has no valid value.

The three HBTs now pass `selft=0` through the instance format, which sets rth to zero. Self-heating is negligible here, because each diode carries about 1 uA at under 1 V. The halt testbench then held EN_H low for its first 300 us and reported the disabled current (quiet_na, 0.26 nA at tt), and it completed with no NaN message at tt and ss_cold.
