# Charge comparator stopped with timestep too small at enable

With a strong start-up kick (an NMOS of 1/0.6 um pulling the mirror gates to ground), the halt bench stopped at the 28th enable pulse with "timestep too small" on the VBE diode, whose current jumped to several hundred microamps. A kick device of 1/4 um keeps the start within 0.5 us and the run completes at every corner.
