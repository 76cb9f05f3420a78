* harvester with its bench transducer, inductor, supplies and pin drivers, and a
* sequencer view whose reset follows SAFE as late as the transistor netlist's
.include spice/power_stage.sp
.include spice/controller.sp
.include spice/harvester.sp
.include build/sequencer_xspice.sp

* SEQUENCER VIEW WITH THE TRANSISTOR RESET DELAY
* SAFE reaches the gate-level view late by the difference between the two
* views' delays from SAFE to the reset pattern's SBY request in HOLD_N, each
* driven by a 100 ps SAFE edge with 10 fF on every output: 683 against 485 ps at
* tt, 1078 against 534 ps at ss_cold, 502 against 464 ps at ff_hot (by hand, a
* copy of the sequencer netlist bench with SAFE raised again at 3.46 us, and the
* same copy on the XSPICE view). ss_hot shares ss_cold's core supply and takes
* its figure, because its transistor run stopped on a small timestep at 2.84 us.
.param seq_reset_late={vdd_core > 1.26 ? 38p : vdd_core > 1.14 ? 198p : 544p}
.subckt sequencer VDD VSS clk safe peak falling zcs_done full_in invest0 invest1 invest2 invest3
+ quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full
cin_safe safe VSS 3f
asafe_in [safe] [d_safe] safe_in
asafe_late d_safe d_safe_late safe_late
asafe_out [d_safe_late] [safe_late] safe_out
.model safe_in adc_bridge(in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=1p fall_delay=1p)
.model safe_late d_buffer(rise_delay={seq_reset_late} fall_delay={seq_reset_late})
.model safe_out dac_bridge(out_low=0 out_high={vdd_core} t_rise=20p t_fall=20p)
xlogic VDD VSS clk safe_late peak falling zcs_done full_in invest0 invest1 invest2 invest3
+ quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full sequencer_xspice
.ends sequencer

.include benches/macro_pins.sp
