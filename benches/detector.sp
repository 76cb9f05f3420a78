* peak detector on a rising pad, on a falling pad and through a power-up

.param period = 3.5m
.param t0 = 200u
.param trun = {t0 + 5u}
.param tdrop = {t0 + 2m + 10u}
.param tend = {tdrop + 150u}
.param ten_up = 100u
.param tdrain = 4.66u

* SUPPLIES AND BIAS
vctl vctl 0 {vdd}
vload vload 0 {vdd}
vdet vdet 0 {vdd}
ven en_h 0 pulse(0 {vdd} 1u 2n 2n 1 2)
xbias en_h ready_h vbn vbp vctl 0 bias_reference
cwire_vbn vbn 0 100f $ wire estimate 100 fF
cwire_vbp vbp 0 100f $ wire estimate 100 fF

* RUN_H is released once and dropped again after both flags have risen.
vrun run_src 0 pwl(0 0 {trun} 0 {trun + 2n} {vdd} {tdrop} {vdd} {tdrop + 2n} 0)
rrun run_src run_h 1k

* RISING PAD
* PA sits at its last peak (1.0 V) until the bridge drains it to ground. The bridge
* lets go 4.66 us later, as RUN_H rises, and PA then rises from the trough to about
* 1.0 V. PB is held by the power stage.
ipz1 pb1 pa1 sin(0 20u {1/period} {t0})
cp1 pa1 pb1 22n
rpb1 pb1 0 1.5
rleak1 pa1 top1 1g
vtop1 top1 0 1.0
vdrain1 drain1_src 0 pwl(0 0 {trun - tdrain} 0 {trun - tdrain + 2n} {vdd}
+ {trun} {vdd} {trun + 2n} 0)
rdrain1 drain1_src drain1 1k
xdrain1 pa1 drain1 0 0 sg13_hv_nmos w=100u l=0.45u ng=1 m=1
xrise pa1 pb1 run_h peak1 fall1 vbn vbp vdet 0 peak_detector

* FALLING PAD
* PA starts at 1.0 V and falls after the release.
ipz2 pa2 pb2 sin(0 20u {1/period} {t0})
cp2 pa2 pb2 22n
rpb2 pb2 0 1.5
rleak2 pa2 top2 1g
vtop2 top2 0 1.0
xfall pa2 pb2 run_h peak2 fall2 vbn vbp vctl 0 peak_detector

* POWER-UP
* Storage ramps from 0 V as in the macro, RUN_H stays low, and the reference is
* enabled only once storage is up. The detector has its own supply source.
vup_ref vup_ref 0 pwl(0 0 10u {vdd})
vup_det vup_det 0 pwl(0 0 10u {vdd})
vup_en en_up 0 pwl(0 0 {ten_up} 0 {ten_up + 2n} {vdd})
xbias_up en_up ready_up vbn_up vbp_up vup_ref 0 bias_reference
cwire_vbn_up vbn_up 0 100f $ wire estimate 100 fF
cwire_vbp_up vbp_up 0 100f $ wire estimate 100 fF
rrun_up run_up 0 1k
ipz3 pb3 pa3 sin(0 20u {1/period} {t0})
cp3 pa3 pb3 22n
rpb3 pb3 0 1.5
rleak3 pa3 0 1g
xup pa3 pb3 run_up peak3 fall3 vbn_up vbp_up vup_det 0 peak_detector

* OUTPUT LOADS
* Level shifter inputs, estimated as one small gate and 10 fF of wire each.
xl1 vload peak1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl2 vload fall1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl3 vload peak2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl4 vload fall2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl5 vload peak3 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl6 vload fall3 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
cw1 peak1 0 10f $ wire estimate 10 fF
cw2 fall1 0 10f $ wire estimate 10 fF
cw3 peak2 0 10f $ wire estimate 10 fF
cw4 fall2 0 10f $ wire estimate 10 fF
cw5 peak3 0 10f $ wire estimate 10 fF
cw6 fall3 0 10f $ wire estimate 10 fF

* Step cap and tolerances are the whole-macro benches' own. The charge tolerance must
* be far below the 0.1 pF nodes' swing, otherwise steps of 10 us cross a starved
* stage's transition and a failed iterate stops the run. The shunts let the
* operating point converge with the bias off.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=3e-16 rshunt=1e12 itl4=100
.save v(pa1) v(pa2) v(xrise.runi) v(xfall.runi) v(peak1) v(fall1) v(peak2) v(fall2) v(peak3) v(fall3) v(vup_det)
+ i(vdet) i(vup_det)
.tran 1u {tend} 0 2u

.control
run
let half = 1.2

* RUNNING
meas tran vpeak max v(pa1) from=206u to=2.2m
meas tran tnear1 when v(pa1)={0.9999 * vpeak} rise=1
meas tran tnear2 when v(pa1)={0.9999 * vpeak} fall=1
meas tran tfire when v(peak1)=half rise=1
meas tran vfire find v(pa1) when v(peak1)=half rise=1
meas tran tfall2 when v(fall2)=half rise=1
meas tran fall1_max max v(fall1) from=205u to=1.9m
meas tran peak2_max max v(peak2) from=205u to=1.9m
meas tran fall2_max max v(fall2) from=205u to=1.9m
meas tran idet avg i(vdet) from=300u to=2.2m
meas tran thold when v(xrise.runi)=half rise=1 from=205u
meas tran thold_fall when v(xfall.runi)=half rise=1 from=205u

* RUN_H LOW
* Before the release and after both flags have been set, with the bias up.
let flags_run = max(max(v(peak1), v(fall1)), max(v(peak2), v(fall2)))
let flags_up = max(v(peak3), v(fall3))
meas tran flags_before max flags_run from=0 to=204u
meas tran flags_after max flags_run from=2.211m to=2.36m
meas tran flags_up_max max flags_up from=0 to=2.36m
meas tran ioff_cleared avg i(vdet) from=2.22m to=2.36m
meas tran ioff_held avg i(vdet) from=100u to=200u
meas tran ioff_up avg i(vup_det) from=300u to=2.36m
meas tran ioff_nobias avg i(vup_det) from=20u to=95u
meas tran ioff_peak min i(vup_det) from=12u to=2.36m

let error_pct = 100 * (vpeak - vfire) / vpeak
let fire_us = (tfire - (tnear1 + tnear2) / 2) * 1e6
let fall_us = (tfall2 - 205u) * 1e6
let hold_us = (thold - 205u) * 1e6
let hold_fall_us = (thold_fall - 205u) * 1e6
let fall_ok = (fall2_max gt half) * (peak2_max lt half)
let rise_clean = fall1_max lt half
let idet_na = -idet * 1e9
let flags_off_max_v = max(max(flags_before, flags_after), flags_up_max)
let ioff_bias_na = -min(min(ioff_cleared, ioff_held), ioff_up) * 1e9
let ioff_nobias_na = -ioff_nobias * 1e9
let ioff_peak_na = -ioff_peak * 1e9
echo "error_pct = $&error_pct"
echo "fire_us = $&fire_us"
echo "fall_ok = $&fall_ok"
echo "fall_us = $&fall_us"
echo "hold_us = $&hold_us"
echo "hold_fall_us = $&hold_fall_us"
echo "rise_clean = $&rise_clean"
echo "vpeak = $&vpeak"
echo "idet_na = $&idet_na"
echo "flags_off_max_v = $&flags_off_max_v"
echo "ioff_bias_na = $&ioff_bias_na"
echo "ioff_nobias_na = $&ioff_nobias_na"
echo "ioff_peak_na = $&ioff_peak_na"
.endc
.end
