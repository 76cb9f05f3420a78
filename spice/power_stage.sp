.subckt power_stage PA PB LX LY VSTO VCTL VSS SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H
+ SAFE_H TRIP_H PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H

* SAFE ENTRY
* Under SAFE the pad switches and NX follow the entry cell, not the sequencer.
* The grounded pad's switches stay closed, the free pad's close only after its
* soft discharge, and NX waits for the free pad's X switch to open.
* SAFE_TAKEN_H rises once the cell's select has passed to its own states and
* resets the sequencer, so the reset pattern never reaches a request gate.
xentry SAFE_H SAX_H SBX_H SAY_H SBY_H NX_H PA PB sax_g sbx_gn say_g sby_g nx_g ny_g
+ sax_req sbx_req say_req sby_req nx_req ENTRY_DONE_H SAFE_TAKEN_H VCTL VSS safe_entry

* DRIVERS
* The pad switches' and NX's SAFE inputs are tied low, and NY closes under SAFE
* once PBAT and PINV are open. SAY and SBY close at full strength only once LY
* has swung down, which ends the gap into DUMP, and otherwise slowly once PBAT
* and PINV are open. NY clamps LY on TRIP_H unless PINV takes LY over.
xsax_drv sax_req VSS PBAT_G PINV_G sax_g VCTL VSS gate_driver_x
xsbx_ndrv sbx_req VSS PBAT_G PINV_G sbx_gn VCTL VSS gate_driver_x
xsbx_pdrv sbx_req SAFE_H sbx_gp VCTL VSS gate_driver_p
xnx_drv nx_req VSS PBAT_G PINV_G nx_g VCTL VSS gate_driver_x
xsay_drv say_req VSS PBAT_G PINV_G LY say_g VCTL VSS gate_driver_y
xsby_drv sby_req VSS PBAT_G PINV_G LY sby_g VCTL VSS gate_driver_y
xny_drv NY_H SAFE_H TRIP_H PINV_H PBAT_G PINV_G ny_g VCTL VSS gate_driver_ny

* PBAT closes at full strength only once LY has swung up, which ends the gap
* into each delivery, and otherwise slowly once NY, SAY and SBY gates are low.
* TRIP_H opens PBAT without the clock and hands LY to PINV when it is armed.
xpbat_drv PBAT_H TRIP_H SAFE_H ny_g say_g sby_g LY PBAT_G VCTL VSS battery_driver
xpinv_drv PINV_H TRIP_H PBAT_H SAFE_H ny_g say_g sby_g PINV_G VCTL VSS gate_driver_pinv

* SWITCHES
* SBX's PMOS well sits on storage with PBAT's and PINV's, so its junction
* leakage (about 110 nA at ff_hot) is a loss of the power path, not a draw on
* the control line.
xsax PA LX sax_g VSS switch_sax
xsbx PB LX sbx_gn sbx_gp VSTO VSS switch_sbx
xsay PA LY say_g VSS switch_say
xsby PB LY sby_g VSS switch_say
xnx LX nx_g VSS switch_nx
xny LY ny_g VSS switch_ny
xpbat LY VSTO PBAT_G battery_switch
xpinv LY VSTO PINV_G switch_pinv

* WIRE LOADS
* Gate nets run from the driver's last stage across the switch array.
cw_sax_g sax_g VSS 150f    $ wire estimate 150 fF
cw_sbx_gn sbx_gn VSS 300f  $ wire estimate 300 fF
cw_sbx_gp sbx_gp VSS 300f  $ wire estimate 300 fF
cw_say_g say_g VSS 100f    $ wire estimate 100 fF
cw_sby_g sby_g VSS 100f    $ wire estimate 100 fF
cw_nx_g nx_g VSS 100f      $ wire estimate 100 fF
cw_ny_g ny_g VSS 100f      $ wire estimate 100 fF
cw_pbat_g PBAT_G VSS 200f  $ wire estimate 200 fF
cw_pinv_g PINV_G VSS 100f  $ wire estimate 100 fF
* power nets between the switch arrays and the pads
cw_pa PA VSS 500f          $ wire estimate 500 fF
cw_pb PB VSS 500f          $ wire estimate 500 fF
cw_lx LX VSS 500f          $ wire estimate 500 fF
cw_ly LY VSS 500f          $ wire estimate 500 fF
.ends
