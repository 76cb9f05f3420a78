Level shifters between the core and the storage domain
* wire and next-stage estimates: 50 fF on OUT_H, 10 fF on OUT

.param tin_rise = 200n tin_fall = 1200n

* SUPPLIES
Vctl vctl 0 {vdd}
Vctl_up vctl_up 0 {vdd}
Vdd vdd_core 0 {vdd_core}

* CORE TO STORAGE
Vin in_src 0 PULSE(0 {vdd_core} {tin_rise} 2n 2n {tin_fall - tin_rise} 10u)
Rin in_src in 1k
Xup in out_h vdd_core vctl_up 0 level_up
Cout_h out_h 0 50f

* STORAGE TO CORE
Vin_h in_h_src 0 PULSE(0 {vdd} {tin_rise} 2n 2n {tin_fall - tin_rise} 10u)
Rin_h in_h_src in_h 1k
Xdown in_h out vdd_core 0 level_down
Cout out 0 10f

.option method=gear reltol=1e-4
.save v(in) v(out_h) v(in_h) v(out) v(vctl) v(vdd_core) i(vctl_up) i(vdd)

.control
tran 0.1n 2.2u
let half_core = v(vdd_core)[0] / 2
let half_sto = v(vctl)[0] / 2
meas tran up_rise trig v(in) val=$&half_core rise=1 targ v(out_h) val=$&half_sto rise=1
meas tran up_fall trig v(in) val=$&half_core fall=1 targ v(out_h) val=$&half_sto fall=1
meas tran down_rise trig v(in_h) val=$&half_sto rise=1 targ v(out) val=$&half_core rise=1
meas tran down_fall trig v(in_h) val=$&half_sto fall=1 targ v(out) val=$&half_core fall=1
meas tran static_high avg i(vctl_up) from=800n to=1150n
meas tran static_low avg i(vctl_up) from=1800n to=2150n
meas tran core_high avg i(vdd) from=800n to=1150n
meas tran core_low avg i(vdd) from=1800n to=2150n
let up_delay_ns = 1e9 * (up_rise + up_fall + abs(up_rise - up_fall)) / 2
let down_delay_ns = 1e9 * (down_rise + down_fall + abs(down_rise - down_fall)) / 2
let up_static_na = 1e9 * (abs(static_high) + abs(static_low) + abs(abs(static_high) - abs(static_low))) / 2
echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
let core_static_na = 1e9 * (abs(core_high) + abs(core_low) + abs(abs(core_high) - abs(core_low))) / 2
echo "up_static_na = $&up_static_na"
echo "core_static_na = $&core_static_na"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
