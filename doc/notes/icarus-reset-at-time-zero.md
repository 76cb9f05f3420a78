# Asynchronous reset never fired in the testbench

The testbench first started with `en = 0` and `safe = 1` from their declarations. The reset net was then low from time zero without an edge, so no `negedge reset_n` event ever ran and every output stayed unknown. The clock also never started, because `clk_req` was unknown.

The testbench now leaves `safe` unknown at time zero and raises it 10 ns later, so the reset sees a real edge. The sequencer has no EN input of its own, because EN reaches it only through SAFE.
