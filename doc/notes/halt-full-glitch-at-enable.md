# FULL_H pulsed at the start of an enable

With the 4 uA core in place, the halt testbench (then a storage ramp, `signoff sim signoff/control.toml halt`, schematic) reported a trip of 3.2198 V at tt and at ff_hot, against a static trip near 3.25 V. FULL_H had pulsed about 110 ns into the eighth enable and never again until the top of the ramp. The divider switch MPT was gated by ENB, so VD rose with the divider's own time constant (about 70 ns) from the enable edge, while VR stayed near ground until the kick had pulled PG down and MP3 had charged the comparator's input capacitance. For some 40 ns VD led VR, CA fell, and CO reached 1.4 V.

MPT is now gated by SN, the kick node, so the divider closes only once G has risen and the kick has ended. VR is then already well above VD (1.8 V against 1.1 V at tt), and it approaches its final value from above. The same runs then gave 3.2825 V at tt and 3.28 V at ff_hot, with FULL_H low through the start of every enable.
