switch: on-resistance of every power switch against terminal voltage, and off leakage of PBAT and PINV
.option method=gear reltol=1e-4

* SUPPLIES
vctl VCTL 0 {vdd}
vsto VSTO 0 {vdd}

* REQUESTS
* Closed switches are requested through 1 kohm from VCTL, open ones from VSS.
rreq_on VCTL req_on 1k
rreq_off 0 req_off 1k

* SWEPT TERMINALS
* Each switch sits between V and V + 10 mV, with its own ammeter.
vsweep V 0 0
vstep V vp 10m

* SAX
xsax_drv req_on req_off VCTL VCTL g_sax VCTL 0 gate_driver_x
xsax V sax_b g_sax 0 switch_sax
vsax vp sax_b 0

* SBX
xsbx_ndrv req_on req_off VCTL VCTL g_sbx_n VCTL 0 gate_driver_x
xsbx_pdrv req_on req_off g_sbx_p VCTL 0 gate_driver_p
xsbx V sbx_b g_sbx_n g_sbx_p VSTO 0 switch_sbx
vsbx vp sbx_b 0

* SAY AND SBY
xsay_drv req_on req_off VCTL VCTL 0 g_say VCTL 0 gate_driver_y
xsay V say_b g_say 0 switch_say
vsay vp say_b 0

* NX AND NY
* Their grounded terminal is swept with the other through a separate source.
xnx_drv req_on req_off VCTL VCTL g_nx VCTL 0 gate_driver_x
xny_drv req_on req_off req_off req_off VCTL VCTL g_ny VCTL 0 gate_driver_ny
xnx nx_a g_nx nx_s switch_nx
xny ny_a g_ny ny_s switch_ny
vnx_s nx_s V 0
vnx vp nx_a 0
vny_s ny_s V 0
vny vp ny_a 0

* PBAT AND PINV ON, AT VSTO
xpbat_drv req_on req_off req_off 0 0 0 VCTL g_pbat VCTL 0 battery_driver
xpbat pbat_ly VSTO g_pbat battery_switch
vpbat_ly pbat_src pbat_ly 0
vpbat_src pbat_src 0 {vdd + 0.01}
xpinv_drv req_on req_off req_off req_off 0 0 0 g_pinv VCTL 0 gate_driver_pinv
xpinv pinv_ly VSTO g_pinv switch_pinv
vpinv_ly pinv_src pinv_ly 0
vpinv_src pinv_src 0 {vdd + 0.01}

* PBAT AND PINV OFF, LY HELD AT 0 V
vsto_off VSTO sto_off 0
xpbat_off_drv req_off req_off req_off 0 0 0 0 g_pbat_off VCTL 0 battery_driver
xpbat_off ly_off sto_off g_pbat_off battery_switch
xpinv_off_drv req_off req_off req_off req_off 0 0 0 g_pinv_off VCTL 0 gate_driver_pinv
xpinv_off ly_off sto_off g_pinv_off switch_pinv
vly_off ly_off 0 0

.control
save i(vsax) i(vsbx) i(vsay) i(vnx) i(vny) i(vpbat_ly) i(vpinv_ly) i(vsto_off) v(VCTL)
dc vsweep 0 2.6 0.02
let vctl = v(VCTL)[0]
let ron_sax = 0.01/abs(i(vsax))
let ron_sbx = 0.01/abs(i(vsbx))
let ron_say = 0.01/abs(i(vsay))
let ron_nx = 0.01/abs(i(vnx))
let ron_ny = 0.01/abs(i(vny))
let ron_pbat = 0.01/abs(i(vpbat_ly))
let ron_pinv = 0.01/abs(i(vpinv_ly))

* PAD RANGES
* PA stays under 1.2 V while SAX conducts. PB reaches 2.6 V but stays 0.2 V under storage.
let sbx_top = vctl - 0.2
if sbx_top > 2.6
  let sbx_top = 2.6
end
let ron_sax_0v_ohm = ron_sax[0]
meas dc ron_sax_max_ohm max ron_sax from=0 to=1.2
let ron_sbx_0v_ohm = ron_sbx[0]
meas dc ron_sbx_max_ohm max ron_sbx from=0 to=$&sbx_top
let ron_say_0v_ohm = ron_say[0]
meas dc ron_say_max_ohm max ron_say from=0 to=0.2
let ron_nx_0v_ohm = ron_nx[0]
meas dc ron_nx_max_ohm max ron_nx from=0 to=0.2
let ron_ny_0v_ohm = ron_ny[0]
let ron_pbat_ohm = ron_pbat[0]
let ron_pinv_ohm = ron_pinv[0]
echo "ron_sax_0v_ohm = $&ron_sax_0v_ohm"
echo "ron_sax_max_ohm = $&ron_sax_max_ohm"
echo "ron_sbx_0v_ohm = $&ron_sbx_0v_ohm"
echo "ron_sbx_max_ohm = $&ron_sbx_max_ohm"
echo "ron_say_0v_ohm = $&ron_say_0v_ohm"
echo "ron_say_max_ohm = $&ron_say_max_ohm"
echo "ron_nx_0v_ohm = $&ron_nx_0v_ohm"
echo "ron_nx_max_ohm = $&ron_nx_max_ohm"
echo "ron_ny_0v_ohm = $&ron_ny_0v_ohm"
echo "ron_pbat_ohm = $&ron_pbat_ohm"
echo "ron_pinv_ohm = $&ron_pinv_ohm"

* OFF LEAKAGE
tran 10n 2u
meas tran leak avg i(vsto_off) from=1u to=2u
let idle_leak_na = leak*1e9
echo "idle_leak_na = $&idle_leak_na"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
