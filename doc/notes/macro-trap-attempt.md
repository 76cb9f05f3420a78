# Whole-macro runs at ff_hot stopped at the DRAIN_P to DELIVER_P change

With NY at 1 mm and the slower LX switches, both periods of the harvest bench at ff_hot stopped with timestep too small at 2.06822 ms, the clock edge where SBY and NY open and PBAT closes at the end of the first DRAIN_P (14.2 mA in the inductor). The instance named was a pnpMPA diode of the charge comparator, which was disabled, so it was again only the most sensitive device of an iteration that failed elsewhere. The repeat with chgtol 2e-16 and vntol 10 uV never reached a drain in its 6 ms. A run of the plain period saving the pads and every switch gate showed SAX, SBY, NX and NY closed and quiet up to the last accepted point, which fell on the clock's rising edge before any gate had moved.

Run by hand on the same deck (ff_hot, INVEST 0, schematic):

| setting | result | CPU |
| --- | --- | --- |
| itl4 500 in place of 100 | stopped at 2.06822 ms, the same point | 274 s |
| trapezoidal integration | both PBAT openings, window reached | 658 s |
| gear with a step cap of 1 us in place of 2 us | both PBAT openings, window reached | 838 s |

More Newton iterations a point do not get past it, while a smaller step cap does. Its cause is not found. The command benches now repeat a run that stops with the step capped at 1 us, then with chgtol 2e-16 and vntol 10 uV, and last with trapezoidal integration (benches/macro_runs.py). With that order, `signoff sim signoff/harvester.toml harvest --corner ff_hot` finished both periods on the 1 us attempt (2139 s of CPU for the bench, the sequencer's transistor run included), and `signoff sim signoff/harvester.toml startup --corner ss_hot` finished phase 180 on it (1158 s for both phases). The 1 us cap does not pass everywhere: the INVEST 0 and INVEST 12 decks at tt, run by hand with it, both stopped at 2.19364 ms, ahead of the first delivery's PBAT opening, where the 2 us cap passes INVEST 12 and the tighter tolerances pass INVEST 0. Trapezoidal integration is no cure everywhere: the same decks at tt stopped with it at 2.1945 ms, where gear passes. Where both finish, they agree: the INVEST 0 period at ss_hot, run by hand with trapezoidal integration on the deck of the last harvester run, gave 17.984 nJ into storage against gear's 17.981 nJ, 1.0703 against 1.0712 nJ of control draw, 21.069 against 21.062 nJ from the source, a lowest pad of -0.1089 against -0.1091 V and a PB peak of 0.9975 against 0.9972 V. Only the zero-current residual, a small difference of two currents, moved more (0.38 against 0.76%). That run took 887 s of CPU. The bench prints which attempt gave each run.

A later trace found that ngspice names the last device that flagged a non-convergence by itself, and keeps that name until another device flags one, so a named substrate PNP can be a stale name (design note on the whole-macro stops named Q1 while the comparator was disabled).
