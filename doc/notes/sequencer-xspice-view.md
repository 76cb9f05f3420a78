# Sequencer logic as XSPICE primitives

The Icarus view of the sequencer met a time reversal in a startup run, because d_cosim cannot take back a time step that ngspice rejects (see "Icarus view met a time reversal in a startup run"). The whole-macro benches now run the same gate-level netlist as XSPICE digital primitives, whose events ngspice backs up together with the analog step.

rtl/xspice_view.py reads build/sequencer_gl.v and writes build/sequencer_xspice.sp (subcircuit sequencer_xspice). It has the ports and port order of the Icarus view, the same input bridge at half the core supply, the same 3 fF input capacitors and the same sg13g2_buf_1 on transistors behind each output, so benches/fixture.sp takes either. Each kit cell becomes one to four primitives, following the cell's Verilog model in the kit:

| kit cells | primitives |
| --- | --- |
| inv, buf, dlygate, and2 to and4, or2 to or4, nand2 to nand4, nor2 to nor4, xor2, xnor2 | one gate of the same function |
| nand2b, nand3b, nor2b | one gate with A_N or B_N inverted at its input |
| a21o, a21oi, a22oi, a221oi, o21ai | and or or gates into one or, nor or nand |
| mux2 | three and gates into an or, the third being A0 and A1 |
| dfrbpq, dfrbp | d_dff with its reset on the inverted RESET_B |
| tiehi, tielo | d_pullup, d_pulldown |

Any other cell, a pin that is not the kit's, an undeclared net or a statement that does not parse stops the conversion with its line number. tests/test_xspice_view.py runs every listed cell of the kit's Verilog models in Icarus over all its input combinations (the flops over a sequence of clock and reset steps) and compares the outputs with the primitives.

The third and gate of mux2 is the consensus term. It keeps X high while S moves with both data inputs high, as the kit's mux primitive does with S unknown.

Every gate primitive has 50 ps rise and fall delays, and a cell of two levels takes two. The flops switch 160 ps after CLK or RESET_B. These are rounded from sg13g2_stdcell_typ_1p20V_25C.lib at light load, where the simple gates take 50 to 90 ps, a221oi and mux2 140 to 160 ps and dfrbpq_1 about 160 ps. The gates are inertial, so a pulse shorter than one gate delay does not pass. XSPICE flops start at 0, where the Icarus flops are unknown until the first reset.

## Comparison with the Icarus view

The sequencer_views bench (interface configuration, `make views`) runs both views on the same inputs. The Icarus view requests the bench clock (benches/clock.sp) and drives small digital models of the detector, the sensor and the comparator. A fire pulse sets the peak or falling flag while DET_RUN is high, and the fall of DET_RUN clears it. ZCS_DONE rises 300 ns after PBAT closes and falls with ZCS_EN, and FULL_IN follows CHG_EN 100 ns late while the storage is full. SAFE is low at time zero and high from 200 to 400 ns, so the reset has an edge after time zero.

The sequence covers the reset count, a swap on a falling flag, five drains at QUARTER = 6 (INVEST 0, then 12 from 21.5 us), a falling flag after the first drain and one held through a transfer, and a charge check with the storage full that skips its drain. Every output of both views is sampled every 5 ns from 250 ns on, except within 20 ns after an edge of the clock or of any input. A sample counts as a mismatch when the two levels fall on different sides of half the supply, or when either is within 30% of the supply from the midpoint.

| corner | samples | clocks | drains | investments | charge checks | time reversals | mismatches | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 74,550 | 647 | 5 | 1 | 6 | 0 | 0 | 64 s |

In a check run with the inverted input of one nor2b moved to its other input inside the XSPICE view, the count read 13,365.

## Whole-macro run

We ran `signoff sim signoff/harvester.toml harvest --corner tt` with the XSPICE view. Every run finished on its first attempt, and no log holds a time reversal. The figures match the last tt figures with the Icarus view (33.0 nJ invested, 17.0 nJ plain).

| figure | XSPICE view |
| --- | --- |
| net_invest_nj | 32.996 |
| net_plain_nj | 17.027 |
| invest_gain | 1.938 |
| pad_low_v | -0.442 |
| zcs_residual_pct | 3.42 |
| cpu_s (three runs) | 1,951 |

For the time points, we ran the INVEST 12 period deck of that run by hand twice, side by side, once with each view.

| view | time points | rejected | Newton iterations | CPU | esto_nj | ectl_nj | zcs_worst_pct | precharge_v |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XSPICE | 39,018 | 7,610 | 124,140 | 920 s | 35.122 | 1.783 | 3.42 | 1.253 |
| Icarus | 38,811 | 7,558 | 123,341 | 939 s | 35.130 | 1.783 | 3.21 | 1.253 |

The XSPICE view takes 0.5% more time points and about the same CPU time. Every energy agrees within 0.03%, and the worst zero-current residual moves by 0.2 points.
