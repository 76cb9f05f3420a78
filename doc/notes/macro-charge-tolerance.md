# Whole-macro runs stopped where a starved node switched

Whole-macro runs at tt stopped with timestep too small at quiet moments: at the reference's ready edge (76 to 107 us, depending on the version of the ready flag) and at 607 us in the first HOLD_P, where the detector's arm comparator passes through its threshold. The instance named was always a diode of the charge comparator, which was disabled and static at the time, and the time step fell to 2.5e-18 s. Peak bench samples and the detector bench at ff_hot stopped in the same way on PA, PB or VBN.

The named diode was only the most sensitive device in the Newton iteration that failed. At both points a starved stage (a gate pulled by a nanoamp mirror against a few femtofarads) was crossing its threshold. Its charge is about 1e-15 C, far below ngspice's default chgtol of 1e-14 C, so the truncation-error control took steps of about 2 us straight across the transition, and with trtol at 7 the following stage then had to flip inside one step. None of these removed the stop: a step cap of 0.5 us, abstol 1e-12 or 1e-11, gmin from 1e-12 to 1e-10, KLU, pivrel 1e-2, a 100 nF storage capacitor, the HBT's thermal node tied to ground, capacitors on the diode nodes, or the diodes clamped while disabled.

With `chgtol=1e-16` the step control follows the starved nodes, and the same runs went through 700 us (3,383 time points). chgtol=1e-17 also passed, with 4,057 points. A whole invested period at tt then finished with chgtol 3e-16, which the whole-macro configurations now set (signoff/common/macro.toml). Three peak bench samples at tt finished with chgtol 1e-16, where two of three had stopped (at 269 us and 1.558 ms) in an earlier run with the default chgtol and an earlier detector, at about 125 s of CPU each.

A later trace found that ngspice names the last device that flagged a non-convergence by itself, and keeps that name until another device flags one, so a named substrate PNP can be a stale name (design note on the whole-macro stops named Q1 while the comparator was disabled).
