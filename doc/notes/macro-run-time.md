# Whole-macro benches do not finish in their run limits

A Newton iteration of the whole macro cost 78 ms with the first sequencer netlist (281 cells, 2,662 transistors, 9,300 circuit equations) against 7 ms without it. The sequencer also requested the clock while SAFE held it in reset, so the 16 MHz clock ran for the whole reference start-up. The first cut of the peak detector needed a 250 ns step cap to keep its latches from flipping, which alone costs more than 20,000 time points for a harvest run.

The detector was reworked to run with a 10 us cap, and the sequencer was reduced to fewer cells with no clock request in reset. Development runs with the sequencer co-simulated in Icarus reached the first drain, delivery, investment and dump in about 5 minutes of CPU time, and then either stopped with timestep too small or crawled in the HOLD_N that follows, for reasons not found yet. The reduced sequencer (129 cells, 1,374 transistors) still costs about 20 s of CPU time a clock on transistors and stops with timestep too small at a rising clock edge. Until the harvest bench fits its limit, its rows stand in signoff/pending.
