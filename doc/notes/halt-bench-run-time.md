# Halt testbench over its CPU budget

With the bias reference added, the halt testbench's ramp of 36 to 48 enables (2.5 mV each) cost 24 to 26 s of CPU at tt, against about 15 s that CI can spend on each of its 64 runs. About 300 time points fall in each enable, half of them in its first 250 ns and a third at its falling edge, and the running bias reference added about 45% to the run. The 59 divider units cost another 5 s, and 10 ns enable edges did not save points.

The testbench now holds storage at one level a run and enables the comparator once, as the sequencer does at a peak. Seven such runs bisect 3.20 to 3.32 V to 0.94 mV, and two more take the current at the corner's supply and the decision time at 3.30 V. Storage is set with alter between runs, so the netlist is not parsed again. A run at tt now costs 9 to 11 s of CPU (`signoff sim signoff/control.toml halt --corner tt`, schematic).
