# $isunknown reported known vectors as unknown

Icarus 13 returned true from `$isunknown` on a concatenation of known bits, so the reset test counted hundreds of unknown outputs on a correct design. The testbench now tests the reduction XOR of the outputs against `1'bx`, which is unknown exactly when some bit is X or Z.
