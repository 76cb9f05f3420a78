* harvester: power stage and controller
.subckt harvester PA PB LX LY VSTO VCTL VDD VSS CLK CLK_REQ EN INVEST0 INVEST1 INVEST2 INVEST3
+ QUARTER0 QUARTER1 QUARTER2 QUARTER3 QUARTER4 QUARTER5 FULL FAULT

xps PA PB LX LY VSTO VCTL VSS SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H
+ PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H power_stage

xctl PA PB LY VSTO VCTL VDD VSS CLK EN INVEST0 INVEST1 INVEST2 INVEST3
+ QUARTER0 QUARTER1 QUARTER2 QUARTER3 QUARTER4 QUARTER5 CLK_REQ FULL FAULT
+ SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H PBAT_G PINV_G ENTRY_DONE_H
+ SAFE_TAKEN_H controller
.ends harvester
