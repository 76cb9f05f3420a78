# Detector flags could run the clock during reset

CLK_REQ was `(en & ~safe) & (~det_run | chg_en) | peak | falling`, so PEAK and FALLING requested the clock whatever the reset. The detector holds both flags low while RUN_H is low, but its flags were seen stuck high after power-up in the peak bench, and any such flag would have run the 16 MHz clock through the whole reset.

Every term of CLK_REQ is now gated by the released reset. The testbench raises both flags while SAFE holds the reset and fails if CLK_REQ rises.
