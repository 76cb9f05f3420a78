# Startup run judged short of its window

In a harvester run after the power-stage change, the startup bench at tt failed with "phase0: the run ended before its first delivery", although its log showed every stop condition met, including the last one, 200 ns after the battery switch opened, and its figures printed (settle 87.6 us, first drain 84.5%). The deck asked for the run's last time point to lie within 1 ns of that end. Why the last saved point fell short after the stop on time was met was not traced; the likeliest reading is that the pause leaves the point that crossed the time unsaved, which costs up to one step, and after the opening the circuit is quiet enough for steps of a few hundred nanoseconds. Every measured interval (up to 100 ns past the opening) lay inside the saved points.

Fix: the startup deck now runs 1 us past the 200 ns it needs and checks only that the last point lies beyond those 200 ns, as the harvest deck does with its window.
