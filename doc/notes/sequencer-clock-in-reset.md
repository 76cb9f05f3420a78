# Sequencer requested the clock throughout reset

The first sequencer reset its request flop to 1, so CLK_REQ stayed high for as long as EN was low or SAFE was held. The 16 MHz clock then ran through the whole reset, which cost thousands of clocks in every whole-circuit run and clock power on the chip while nothing could happen.

CLK_REQ is now gated with the released reset (EN high and SAFE low). It is low during reset and rises by itself when the reset is released, because the reset state is the first settle of HOLD_P, which needs the clock. The testbench fails if CLK_REQ rises while the reset is asserted, and the netlist bench reports `req_in_reset`.
