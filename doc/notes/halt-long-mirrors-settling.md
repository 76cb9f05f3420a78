# Long mirrors kept the reference from settling within 16 clocks

The charge comparator is off between peaks, so its reference starts from zero at every enable and must settle within 16 clocks (1 us). We tried long devices in the core for matching, with the PNP reference at about 0.5 to 1 uA a branch. With PMOS mirrors of 2u/10u, VR was still 83 mV above its final value at the end of a 1 us enable at tt. The kick takes PG about 1 V below its final value, and the mirror gate node then recovers with a time constant of 0.2 to 0.3 us. With 2u/20u mirrors and a 20u/20u equalizer pair, VR had not settled by the end of the second enable. Source degeneration with rhigh (300 squares a device) made the recovery slower still.

The mirrors are now 2u/6u with the equalizer pair at 20u/4u, and on the halt testbench FULL_H decides within 450 to 690 ns at the top of the ramp. This costs matching: the DC estimate of σ(trip) is 25 mV against about 7 mV that the seeds need, and the mirror pair MP1 and MP2 is the largest part. The matching that the trip band needs cannot be reached by device area alone while the reference restarts within 16 clocks at this current.

We then looked at the recovery as a loop. Near its operating point the core returns with a time constant of about C(PG) / (0.7 gm) of the diode MP2, because the equalizer hands back only about a third of a current error. In strong inversion that time goes as L²/Vov, while the mirror's mismatch at a fixed current goes as 1/√(I·L) whatever its width. At 1 uA, 2u/24u mirrors cut the mirror part of σ(trip) from 12 mV to 4 mV but left VR 280 mV high 0.9 us into the enable, and 4 uA with 4u/24u still left it 40 mV high. The core now runs at about 4 uA a branch with narrow mirrors (2 units of 1.5u/12u each, about 1 V of overdrive), and VR comes within 1 mV of its final value about 0.9 us into the enable at tt. The design and its figures are in the note "Charge comparator reference on substrate PNP diodes".
