* harvester with its bench transducer, inductor, supplies and pin drivers
.include spice/power_stage.sp
.include spice/controller.sp
.include spice/harvester.sp
.include build/sequencer_xspice.sp

* SEQUENCER VIEW
* Whole-macro runs take the sequencer's gate-level netlist as XSPICE primitives,
* because on transistors it costs 20 to 30 s of CPU a clock. Unlike the Icarus
* view, the primitives take back a time step that ngspice rejects. Its own energy
* comes from the transistor netlist in a run of its own.
.subckt sequencer VDD VSS clk safe peak falling zcs_done full_in invest0 invest1 invest2 invest3
+ quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full
xlogic VDD VSS clk safe peak falling zcs_done full_in invest0 invest1 invest2 invest3
+ quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full sequencer_xspice
.ends sequencer

.include benches/macro_pins.sp
