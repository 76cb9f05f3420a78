# Icarus view of the sequencer checked against its netlist

The whole-macro benches run the sequencer's gate-level netlist in Icarus through d_cosim, so the netlist bench runs that view beside the transistor netlist. Both sit on the same input nodes and each output has its own 10 fF load. The transistor netlist has a supply source of its own, so the idle figure leaves out the Icarus view's output buffers.

After the run, every output of both views is taken in the middle of each 62.5 ns clock period, from the first period to the end of the run (54 points, 16 of them with the clock stopped). A point counts as a mismatch when the two levels fall on different sides of half the supply, or when either is within 30% of the supply from the midpoint, which catches an unknown Icarus output. The count is icarus_mismatches, and the sequencer_icarus_view row requires zero.

| corner | samples | mismatches | time reversals in the log |
| --- | --- | --- | --- |
| tt | 756 | 0 | 0 |
| ff_hot | 756 | 0 | 0 |
| ss_hot | 756 | 0 | 0 |
| ss_cold | 756 | 0 | 0 |

The sequence covers reset, the reset count, a stop in HOLD_P, the peak's synchronizer, the charge check, a drain with QUARTER = 6, the delivery, the transfer into HOLD_N and a stop there. INVEST is 0, so neither INVEST nor DUMP is compared, and FULL, FALLING and the swap paths stay low. The Icarus view started in its reset state although EN and SAFE assert the reset from time zero, so this bench needs no late reset edge. In a check run with only the Icarus view, the netlist's SAX node was tied to the view's SAY output, and the count read 84, all on SAX.
