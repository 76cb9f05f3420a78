# Pads driven below ground at three commutations

The first whole invested period at tt (harvest bench, schematic) kept every pad inside the rails except at three changes, where a junction below ground was reached for a few nanoseconds:

| pad | lowest | when | cause |
| --- | --- | --- | --- |
| PA | -0.665 V | start of DRAIN_N, as SBX closes | LX and the switch drains on it charge from 0 V to PB's 2.25 V through SBX. The charge returns from ground through NY (100 ohm), LY and SAY into PA, so PA is pulled down until its junctions clamp. |
| LX | -0.45 V | end of the dump, between SBX opening and NX closing | QUARTER 38 runs slightly past the LC quarter period, so a small reversed current flows when SBX opens, and LX floats for one clock. |
| PB | -0.13 V | end of INVEST, at the LY change | the same return path through NY while SAY and NY close. |

The pad rows (pads_above_ground, pads_below_storage) stand in signoff/pending with these values. The first case needs a softer turn-on of the pad switch at the start of each drain (a slower edge limits the charging current, and with it the drop across NY) or a stronger path from ground to the grounded pad while the drain starts. The second needs the LX change at the end of the dump to wait for the inductor current to cross zero, which the drain bench's residual figure can set. Neither is built yet.

The first case is fixed (the note on the drain start's return path): NY is 1 mm and the LX switches close more slowly. The LX float at the end of the dump is still open.
