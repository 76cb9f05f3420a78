* sequencer: gate-level netlist in Icarus behind bridges, with kit buffers into the level shifters
.subckt sequencer_icarus VDD VSS clk safe peak falling zcs_done full_in invest0 invest1 invest2 invest3
+ quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full

* CORE INPUTS
* One threshold at half the core supply keeps a slow edge from clocking twice.
ain [clk safe peak falling zcs_done full_in invest3 invest2 invest1 invest0
+ quarter5 quarter4 quarter3 quarter2 quarter1 quarter0]
+ [d_clk d_safe d_peak d_falling d_done d_full_in d_invest3 d_invest2 d_invest1 d_invest0
+ d_quarter5 d_quarter4 d_quarter3 d_quarter2 d_quarter1 d_quarter0] core_in
.model core_in adc_bridge(in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=10p fall_delay=10p)

* flop and gate inputs, about 3 fF each
cin_clk clk VSS 3f
cin_safe safe VSS 3f
cin_peak peak VSS 3f
cin_falling falling VSS 3f
cin_done zcs_done VSS 3f
cin_full full_in VSS 3f

* GATE-LEVEL NETLIST
aseq [d_clk d_safe d_peak d_falling d_done d_full_in d_invest3 d_invest2 d_invest1 d_invest0
+ d_quarter5 d_quarter4 d_quarter3 d_quarter2 d_quarter1 d_quarter0]
+ [d_sax d_sbx d_say d_sby d_nx d_ny d_pbat d_pinv d_det_run d_zcs_az d_zcs_en d_chg_en
+ d_clk_req d_full] null sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_gl"]

* OUTPUT DRIVERS
* Each bridge output drives one kit buffer on transistors, so the shifters see a real edge.
aout [d_sax d_sbx d_say d_sby d_nx d_ny d_pbat d_pinv d_det_run d_zcs_az d_zcs_en d_chg_en
+ d_clk_req d_full]
+ [b_sax b_sbx b_say b_sby b_nx b_ny b_pbat b_pinv b_det_run b_zcs_az b_zcs_en b_chg_en
+ b_clk_req b_full] core_out
.model core_out dac_bridge(out_low=0 out_high={vdd_core} out_undef={vdd_core/2}
+ t_rise=0.2n t_fall=0.2n)
xbsax sax b_sax VDD VSS sg13g2_buf_1
xbsbx sbx b_sbx VDD VSS sg13g2_buf_1
xbsay say b_say VDD VSS sg13g2_buf_1
xbsby sby b_sby VDD VSS sg13g2_buf_1
xbnx nx b_nx VDD VSS sg13g2_buf_1
xbny ny b_ny VDD VSS sg13g2_buf_1
xbpbat pbat b_pbat VDD VSS sg13g2_buf_1
xbpinv pinv b_pinv VDD VSS sg13g2_buf_1
xbrun det_run b_det_run VDD VSS sg13g2_buf_1
xbaz zcs_az b_zcs_az VDD VSS sg13g2_buf_1
xbzen zcs_en b_zcs_en VDD VSS sg13g2_buf_1
xbchg chg_en b_chg_en VDD VSS sg13g2_buf_1
xbreq clk_req b_clk_req VDD VSS sg13g2_buf_1
xbfull full b_full VDD VSS sg13g2_buf_1
.ends sequencer_icarus
