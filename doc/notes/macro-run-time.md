# Whole-macro benches do not finish in their run limits

A Newton iteration of the whole macro cost 78 ms with the first sequencer netlist (281 cells, 2,662 transistors, 9,300 circuit equations) against 7 ms without it. The sequencer also requested the clock while SAFE held it in reset, so the 16 MHz clock ran for the whole reference start-up. The first cut of the peak detector needed a 250 ns step cap to keep its latches from flipping, which alone costs more than 20,000 time points for a harvest run.

The detector was reworked to run with a 10 us cap, and the sequencer is being reduced to fewer cells with no clock request in reset. A development run with the sequencer co-simulated in Icarus reached the first drain, delivery, investment and dump in about 5 minutes of CPU time, and then crawled in the HOLD_N that follows for a reason not found yet. Until the harvest bench fits its limit, its rows stand in signoff/pending.
