* peak detector on a rising pad and on a falling pad

.param period = 3.5m
.param t0 = 200u
.param trun = {t0 + 5u}

* SUPPLIES AND BIAS
vctl vctl 0 {vdd}
vload vload 0 {vdd}
vdet vdet 0 {vdd}
ven en_h 0 pulse(0 {vdd} 1u 2n 2n 1 2)
xbias en_h ready_h vbn vbp vctl 0 bias_reference
cwire_vbn vbn 0 100f $ wire estimate 100 fF
cwire_vbp vbp 0 100f $ wire estimate 100 fF

vrun run_src 0 pulse(0 {vdd} {trun} 2n 2n 1 2)
rrun run_src run_h 1k

* RISING PAD
* PA starts at the trough and rises to about 1.0 V, PB is held by the power stage.
ipz1 pb1 pa1 sin(0 20u {1/period} {t0})
cp1 pa1 pb1 22n
rpb1 pb1 0 1.5
rleak1 pa1 0 1g
xrise pa1 pb1 run_h peak1 fall1 vbn vbp vdet 0 peak_detector

* FALLING PAD
* PA starts at 1.0 V and falls after the release.
ipz2 pa2 pb2 sin(0 20u {1/period} {t0})
cp2 pa2 pb2 22n
rpb2 pb2 0 1.5
rleak2 pa2 top2 1g
vtop2 top2 0 1.0
xfall pa2 pb2 run_h peak2 fall2 vbn vbp vctl 0 peak_detector

* OUTPUT LOADS
* Level shifter inputs, estimated as one small gate and 10 fF of wire each.
xl1 vload peak1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl2 vload fall1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl3 vload peak2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xl4 vload fall2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
cw1 peak1 0 10f $ wire estimate 10 fF
cw2 fall1 0 10f $ wire estimate 10 fF
cw3 peak2 0 10f $ wire estimate 10 fF
cw4 fall2 0 10f $ wire estimate 10 fF

* The 10 us step limit matches the longest step the harvest runs take during the holds.
* The nanoamp current tolerance keeps the reference start-up from stalling, and the
* shunts let the operating point converge with the bias off.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e12
.save v(pa1) v(pa2) v(peak1) v(fall1) v(peak2) v(fall2) i(vdet)
.tran 1u {t0 + 2m} 0 10u

.control
run
let half = 1.2
meas tran vpeak max v(pa1) from=200u to=2.2m
meas tran tnear1 when v(pa1)={0.9999 * vpeak} rise=1
meas tran tnear2 when v(pa1)={0.9999 * vpeak} fall=1
meas tran tfire when v(peak1)=half rise=1
meas tran vfire find v(pa1) when v(peak1)=half rise=1
meas tran tfall2 when v(fall2)=half rise=1
meas tran fall1_max max v(fall1) from=205u to=1.9m
meas tran peak2_max max v(peak2) from=205u to=1.9m
meas tran fall2_max max v(fall2) from=205u to=1.9m
meas tran idet avg i(vdet) from=300u to=2.2m

let error_pct = 100 * (vpeak - vfire) / vpeak
let fire_us = (tfire - (tnear1 + tnear2) / 2) * 1e6
let fall_us = (tfall2 - 205u) * 1e6
let fall_ok = (fall2_max gt half) * (peak2_max lt half)
let rise_clean = fall1_max lt half
let idet_na = -idet * 1e9
echo "error_pct = $&error_pct"
echo "fire_us = $&fire_us"
echo "fall_ok = $&fall_ok"
echo "fall_us = $&fall_us"
echo "rise_clean = $&rise_clean"
echo "vpeak = $&vpeak"
echo "idet_na = $&idet_na"
.endc
.end
