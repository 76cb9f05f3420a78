# Sequencer state encoding

The sequencer keeps no separate state vector. The switch and enable outputs are the state flops, one more flop (`to_hold_n`) tells apart the phases that share an output pattern, and `swappable` records whether a falling flag may still swap the holds. Each output is therefore either a flop or one gate of flops whose inputs never move in opposite directions at a clock edge, so no output glitches. One 6-bit down-counter times every counted phase.

We cut the synthesized netlist from 281 cells (2,662 transistors) to 129 cells this way. The present netlist has 139 cells, 25 of them flops.

## Phases

A 1 in the table is a flop at 1. The counted phases run until the counter reaches 1.

| phase | sax sbx say sby nx ny pinv | det_run chg_en zcs_en | to_hold_n | length |
| --- | --- | --- | --- | --- |
| HOLD_P settle | 0001110 | 000 | 0 | 60 clocks (5 after reset) |
| HOLD_P wait | 0001110 | 100 | 0 | until peak or falling |
| HOLD_P check | 0001110 | 110 | 0 | 16 clocks |
| swap to HOLD_N | 0000110 | 000 | 1 | 1 |
| break | 0001010 | 000 | 0 | 1 |
| drain | 1001010 | 000 | 0 | QUARTER − 4 |
| auto-zero | 1001010 | 001 | 0 | 4 |
| make | 1001110 | 001 | 0 | 1 |
| deliver, open | 1000100 | 001 | 0 | until zcs_done, then 1 |
| clamp | 1000110 | 000 | 0 | 1 |
| to HOLD_N (INVEST 0) | 1010110 | 000 | 0 | 1 |
| invest break | 1000100 | 000 | 0 | 1 |
| invest | 1000101 | 000 | 0 | INVEST, at most 12 |
| dump make | 1010110 | 000 | 1 | 1 |
| dump | 0110010 | 000 | 1 | QUARTER |
| dump break | 0010010 | 000 | 1 | 1 |
| HOLD_N settle, wait, check | 0010110 | as HOLD_P | 0 | as HOLD_P |
| swap to HOLD_P | 0000110 | 000 | 0 | 1 |
| break, drain, auto-zero, make | as the positive side with sbx and say | | 0 | as the positive side |
| deliver, open | 0100100 | 001 | 0 | until zcs_done, then 1 |
| clamp | 0101110 | 000 | 0 | 1 |

The three outputs made of gates are:

- `pbat = zcs_en & ~ny & ~done_s`, high in deliver and low from the clock edge at which the synchronized zcs_done rises
- `zcs_az = zcs_en & ~nx`
- `clk_req = (en & ~safe) & (~det_run | chg_en | peak | falling & swappable)`

## Counter

Every phase that is not counted loads the counter for the phase after it: QUARTER in the break and in dump make, the clamped INVEST in invest break, 16 in a wait that sees a peak, and 60 elsewhere. Counted phases decrement. The only counted phase followed straight by another is a check that finds storage full, which loads 60 for the settle itself.

## Changes from the first cut

- CLK_REQ is low while reset is asserted and rises when it is released.
- There is no reset synchronizer. The reset is released with the clock stopped, and the first edge only moves count[0], so an edge too close to the release can at worst lengthen the first settle from 5 clocks to 6.
- FULL_IN is sampled once, one clock before the check ends (15 clocks after CHG_EN rises, against 14 before), and FULL changes at that edge.
- PBAT is requested open one clock earlier, at the edge where the synchronized zcs_done rises. The open phase still lasts one clock.
- FALLING has one synchronizer flop, PEAK and ZCS_DONE keep two.
- QUARTER must be 5 or more. Codes 2 to 4 shorten the auto-zero, and 0 or 1 give a drain of about 64 clocks.
