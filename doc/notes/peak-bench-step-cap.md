# Peak bench samples stopped in a quiet hold

After NY was made 1 mm and the LX switches slower to close, three of the twenty peak bench samples at tt stopped with timestep too small on PA: sample 6 at 330 us, sample 14 at 3.178 ms and sample 10 at 3.378 ms (before the change it was sample 2 at 3.341 ms). Each stop fell inside a hold, far from any switch change. In sample 6 the arm comparator of the detector was crossing over: its output DA moved from 1.47 to 1.79 V and the set gate ASB began to fall in the last three accepted steps, each about 1 to 2 us long, while PA rose slowly at 0.22 V. The step control had let the step grow to the bench's 5 us cap across a starved stage that was about to switch, as in the whole-macro stops at the reference's ready edge.

Fix: the peak bench caps its step at 2 us, as the harvest bench does. Run by hand at tt, sample 6 then passed 330 us with a cap of 2 us and of 1 us, and samples 2, 6, 10 and 14 ran to their end with errors of 3.12, 1.68, 4.35 and 0.80%, at 114 to 134 s of CPU each (about 118 s before, with the 5 us cap), so the smaller cap costs little.

In the next `signoff run -j 3 signoff/harvester.toml` all twenty samples at tt ran to their end, with a worst error of 0.80 to 4.35% (87 to 129 s of CPU a sample).
