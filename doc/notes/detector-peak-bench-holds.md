# Peak bench cut to two holds

The peak bench measured four holds over 7.35 ms (positive after the first release, negative after an invested dump, positive after a negative drain, negative with no investment). At tt a run took 9,264 time points and about 160 s of CPU time, against a budget of about 90 s a sample, and the peak_error row runs 20 samples. Most points go to the transfers. A run of the same phase table counted 2,290 points in the 10 us of the first drain, delivery, investment and dump, 1,466 in the negative drain and delivery, 521 in the 10 us storage ramp, and about 400 a millisecond in the holds.

The bench now measures two holds and stops at the second drain, 3.5 ms in:

- The positive hold after the first release. The source starts 300 us past its zero crossing, so this hold rises from ground at half the peak slope, as it does after a drain, and it has the smallest swing of any hold (0.94 V). The error in volts is about the same in every hold, because the detector fires a fixed time after the peak, so the smallest swing gives the largest error in percent.
- The negative hold after the invested dump, which has the largest edges at the pads.

The negative drain and the hold that follows it, and the positive drain with no investment and its hold, were cut. They added no new kind of edge, and their swings lay between those of the two holds kept. The detector is released 60 clocks (3.75 us) after the last switch change of each transfer, because the pads need that long to settle, and the first release is at 100 us, after READY_H. A hold counts only if PEAK_H is low at the release and rises before the drain, otherwise the bench prints error_pct = 100. It also counts FALL_H before the true peak, prints the highest flag while RUN_H is low, and prints the CPU time of the run as cpu_s.

| run (signoff sim signoff/harvester.toml peak, schematic, tt) | points | CPU | error_pct |
| --- | --- | --- | --- |
| --samples 0 (nominal) | 4,771 | 58 s | 1.69% (hold 1), 0.69% (hold 2) |
| --samples 3, sample 2 | 4,948 | 90 s | 3.12% (hold 1), 1.27% (hold 2) |
| --samples 3, samples 1 and 3 | 998, 1,428 | 21 s, 31 s | stopped with timestep too small on PA at 269 us and 1,558 us |

Two of three samples stop before the first hold ends, so the 20-sample row cannot be judged yet (see the note on Newton collapse on the bias lines).
