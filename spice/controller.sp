* controller: reference, comparators, supervisor, level shifters and sequencer
.subckt controller PA PB LY VSTO VCTL VDD VSS CLK EN INVEST0 INVEST1 INVEST2 INVEST3
+ QUARTER0 QUARTER1 QUARTER2 QUARTER3 QUARTER4 QUARTER5 CLK_REQ FULL FAULT
+ SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H PBAT_G PINV_G ENTRY_DONE_H
+ SAFE_TAKEN_H

* BIAS AND SUPERVISION
xen EN EN_H VDD VCTL VSS level_up
xref EN_H READY_H VBN VBP VCTL VSS bias_reference
xsup VDD EN_H READY_H ENTRY_DONE_H PBAT_G PINV_G SAFE_H FAULT_H VBN VBP VCTL VSS supervisor

* COMPARATORS
xdet PA PB RUN_H PEAK_H FALL_H VBN VBP VCTL VSS peak_detector
xzcs LY VSTO ZEN_H AZ_H PBAT_G TRIP_H VBN VBP VCTL VSS zero_current_sensor
xchg VSTO CHG_H FULL_H VBN VBP VCTL VSS charge_comparator

* STORAGE TO CORE
xdpeak PEAK_H peak VDD VSS level_down
xdfall FALL_H falling VDD VSS level_down
xdtrip TRIP_H zcs_done VDD VSS level_down
xdfull FULL_H full_in VDD VSS level_down
* The sequencer is reset once the safe-entry cell has taken over the pad
* switches and NX, not by SAFE_H itself.
xdsafe SAFE_TAKEN_H safe VDD VSS level_down
xdfault FAULT_H FAULT VDD VSS level_down

* SEQUENCER
xseq VDD VSS CLK safe peak falling zcs_done full_in INVEST0 INVEST1 INVEST2 INVEST3
+ QUARTER0 QUARTER1 QUARTER2 QUARTER3 QUARTER4 QUARTER5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en CLK_REQ FULL sequencer

* CORE TO STORAGE
xusax sax SAX_H VDD VCTL VSS level_up
xusbx sbx SBX_H VDD VCTL VSS level_up
xusay say SAY_H VDD VCTL VSS level_up
xusby sby SBY_H VDD VCTL VSS level_up
xunx nx NX_H VDD VCTL VSS level_up
xuny ny NY_H VDD VCTL VSS level_up
xupbat pbat PBAT_H VDD VCTL VSS level_up
xupinv pinv PINV_H VDD VCTL VSS level_up
xurun det_run RUN_H VDD VCTL VSS level_up
xuaz zcs_az AZ_H VDD VCTL VSS level_up
xuzen zcs_en ZEN_H VDD VCTL VSS level_up
xuchg chg_en CHG_H VDD VCTL VSS level_up

* WIRE LOADS
* bias lines run to five blocks, estimated 150 fF each
cvbn VBN VSS 150f
cvbp VBP VCTL 150f
* SAFE_H runs across the driver array to the safe-entry cell
cw_safe SAFE_H VSS 300f    $ wire estimate 300 fF
* SAFE_TAKEN_H runs back from the safe-entry cell to the core shifter
cw_taken SAFE_TAKEN_H VSS 300f    $ wire estimate 300 fF
.ends controller
