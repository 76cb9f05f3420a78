* The chip's 16 MHz clock runs only while CLK_REQ is high, with 2 ns edges behind 200 ohm.
aclk clk_req_sense clk_raw clock_gate
.model clock_gate square(cntl_array=[0 0.4 0.8 1.5] freq_array=[1 1 16e6 16e6] out_low=0
+ out_high={vdd_core} duty_cycle=0.5 rise_time=2n fall_time=2n)
rclk clk_raw CLK 200
rclkreq CLK_REQ clk_req_sense 1k
cclkreq clk_req_sense 0 20f
