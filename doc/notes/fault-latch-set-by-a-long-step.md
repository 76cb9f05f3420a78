# The fault latch set itself on a long time step at ff_hot

With the macro's last changes, the harvest bench at ff_hot never drained: the supervisor's fault latch set at 71.4 us of the power-up, with both watchdog timers at 0 V, and held SAFE for the whole run. A run of the same deck with a 0.5 us step cap kept the latch clear. The latch is a pair of cross-coupled NORs of 1 to 2 um devices with nothing on its nodes but their own capacitance. After a 2 us step a rejected point cut the step to 2.8 ns, and Newton, started from the predictor's guess, settled in the latch's other stable state.

Fix: each latch node carries 96 fF of MIM capacitance (8 x 8 um), fault to VSS and fault_b to VCTL, so the clear state is the one that charge holds. The same ff_hot deck then ran through 100 us with the latch clear, as it did with either SAFE_H capacitor left out. The supervisor bench at tt is unchanged (watchdog 2.02 us).
