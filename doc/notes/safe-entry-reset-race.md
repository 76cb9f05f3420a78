# SAFE entry in HOLD_N: the sequencer's reset raced the cell's select

The safe_entry bench drives SAFE_H from a source and holds the six requests at fixed levels, so the sequencer's reset pattern never reached the cell there. In the whole macro the sequencer was reset from SAFE_H through its core shifter, which switches when SAFE_H passes about 1 V, while the cell's select, two inverters on VCTL, switched only near 2 V. The reset pattern (HOLD_P) requests SBY whatever state it interrupts, so with EN falling in HOLD_N, PA grounded through SAY and NY, NX closed and PB charged, the new SBY request crossed the transmission gate in the fraction of a nanosecond before the select had switched. SBY's gate rose, the cell then read PB as grounded from SBY's and NY's gates and kept SBY closed, and with SAX and SBX closing after it every bridge switch was closed across the charged transducer.

The hold_entry bench shows it. It runs the whole macro with INVEST 12, pulls EN low 0.67 ms after the first positive-peak drain begins, with PB at 1.93 V, and gives SAFE the sequencer's transistor reset delay (benches/fixture_late_reset.sp). At tt before the change PA fell to -0.397 V, and ENTRY_DONE_H rose 3 ns after SAFE_H, because the cell read both pads as grounded (signoff sim of hold_entry at tt, schematic). The same run on the plain view, whose reset is faster, gave -0.394 V.

The margin was a fraction of a nanosecond of logic delay, so no sizing of the select could be trusted across corners, layout and load. The cell now raises SAFE_TAKEN_H, two inverters after its select, and the SAFE core shifter takes that in place of SAFE_H. The sequencer is reset only once the transmission gates have shut the requests out, so its reset pattern cannot reach a pad switch or NX, whatever the delays of the logic.

After the change the same run at tt keeps SBY open, closes SAX, ends the entry in 95.2 us, and the lowest pad is -0.039 V (signoff sim of hold_entry at tt, schematic, on its third settings: the first two stopped on a small timestep at 16.2 us, as the core supply ramps).
