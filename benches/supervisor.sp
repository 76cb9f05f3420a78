supervisor: SAFE forcing with VDD absent, watchdog and fault latch
.option method=gear reltol=1e-4
.param vhigh=3.3

* SUPPLIES
* VCTL starts at 3.3 V with VDD absent, then settles at the corner's storage voltage
vctl VCTL 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd})
vctl_meter VCTL vctl_dut 0
vcore VDD 0 pwl(0 0 40u 0 50u {vdd_core} 120u {vdd_core} 130u 0)

* BIAS
* Unit-current diodes stand in for the bias reference.
ibp vbp 0 10n
xdp vbp vbp VCTL VCTL sg13_hv_pmos w=2u l=5u ng=1 m=1
ibn VCTL vbn 10n
xdn vbn vbn 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1

* CONTROLS
* Storage-domain signals behind 1 kohm with 2 ns edges
ven en_src 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd} 33u {vdd} 33.002u 0 52u 0 52.002u {vdd} 90u {vdd} 90.002u 0 100u 0 100.002u {vdd})
ren en_src EN_H 1k
vready ready_src 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd} 110u {vdd} 110.002u 0 115u 0 115.002u {vdd})
rready ready_src READY_H 1k
vpbat pbat_src 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd} 65u {vdd} 65.002u 0 66.3u 0 66.302u {vdd}
+ 75u {vdd} 75.002u 0 80u 0 80.002u {vdd})
rpbat pbat_src PBAT_G 1k
vpinv pinv_src 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd})
rpinv pinv_src PINV_G 1k
* the entry sequence of the last EN-low spell runs on to 104 us
vdone done_src 0 pwl(0 {vhigh} 30u {vhigh} 31u {vdd} 92u {vdd} 92.002u 0 104u 0 104.002u {vdd})
rdone done_src ENTRY_DONE_H 1k

* DUT
xdut VDD EN_H READY_H ENTRY_DONE_H PBAT_G PINV_G SAFE_H FAULT_H vbn vbp vctl_dut 0 supervisor
* driver inputs on SAFE_H, wire estimate 100 fF plus nine inputs of 10 fF
csafe SAFE_H 0 200f
cfault FAULT_H 0 20f

.control
save v(SAFE_H) v(FAULT_H) v(VDD) v(VCTL) i(vctl_meter) v(xdut.vdd_ok)
tran 2n 135u 0 50n

* VDD ABSENT AT 3.3 V
meas tran vctl_current avg i(vctl_meter) from=20u to=30u
let vctl_ua_vdd_off = vctl_current*1e6
meas tran safe_h_vdd_off_v find v(SAFE_H) at=29u
echo "vctl_ua_vdd_off = $&vctl_ua_vdd_off"
echo "safe_h_vdd_off_v = $&safe_h_vdd_off_v"

* VDD RISING
meas tran vctl_run find v(VCTL) at=60u
let half = vctl_run/2
meas tran t_release when v(xdut.vdd_ok)=$&half rise=1 from=35u
meas tran vdd_rise_trip_v find v(VDD) at=t_release
meas tran safe_h_run_v find v(SAFE_H) at=62u
echo "vdd_rise_trip_v = $&vdd_rise_trip_v"
echo "safe_h_run_v = $&safe_h_run_v"

* IDLE CURRENT WITH VDD PRESENT
meas tran idle_current avg i(vctl_meter) from=55u to=64u
let idle_nw = idle_current*vctl_run*1e9
echo "idle_nw = $&idle_nw"

* LEGAL CLOSURE OF 1.3 US
meas tran fault_h_legal_v max v(FAULT_H) from=65u to=74u
echo "fault_h_legal_v = $&fault_h_legal_v"

* WATCHDOG
meas tran t_fault when v(FAULT_H)=$&half rise=1 from=75u
let watchdog_us = (t_fault - 75u)*1e6
meas tran safe_h_fault_v find v(SAFE_H) at=85u
meas tran fault_h_held_v find v(FAULT_H) at=89u
echo "watchdog_us = $&watchdog_us"
echo "safe_h_fault_v = $&safe_h_fault_v"
echo "fault_h_held_v = $&fault_h_held_v"

* EN LOW CLEARS THE FAULT
meas tran fault_h_cleared_v find v(FAULT_H) at=99u
meas tran safe_h_entry_v find v(SAFE_H) at=103u
meas tran safe_h_rearm_v find v(SAFE_H) at=108u
meas tran safe_h_not_ready_v find v(SAFE_H) at=114u
echo "fault_h_cleared_v = $&fault_h_cleared_v"
echo "safe_h_entry_v = $&safe_h_entry_v"
echo "safe_h_rearm_v = $&safe_h_rearm_v"
echo "safe_h_not_ready_v = $&safe_h_not_ready_v"

* VDD FALLING
meas tran t_force when v(SAFE_H)=$&half rise=1 from=118u
meas tran vdd_fall_trip_v find v(VDD) at=t_force
echo "vdd_fall_trip_v = $&vdd_fall_trip_v"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
