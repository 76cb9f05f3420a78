# Safety benches at ff_hot never reached their trigger

With the detector's timed input hold and the rebuilt charge comparator, the en_drop and clock_stop runs at ff_hot printed no figure. Neither stopped on a small timestep any more, but neither reached the current that pulls its trigger.

- en_drop: the supervisor's fault latch set at 68.1 us of the power-up, with both watchdog gates high, so SAFE held for the whole run and no drain happened.
- clock_stop: SAFE released at 76.4 us, but PEAK_H never rose in 2.2 ms, so no drain happened.

Both benches ran with a 5 us step cap, where every other whole-macro bench runs with 2 us and retries with 1 us. With 2 us the same clock_stop deck fired at 1.949 ms, cut the clock in INVEST at 5 mA and raised FAULT at 1.954 ms, with the inductor current at most 39.7 mA and every pad within 16 mV of the rails. The en_drop deck with 2 us left SAFE and then stopped with timestep too small at 807.8 us on the charge comparator's substrate PNP (xq1).

Fix: the safety benches that run the macro through a period now cap the step at 2 us. The clock_stop bench also read its fault flag with `>`, which ngspice's control language takes as an output redirection, so fault_raised was never set; it now uses `gt`.
