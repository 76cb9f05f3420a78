startup: enable at one source phase, through the first drain
.param src_delay=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp
.csparam stepcap={step_cap}

* unit mirror on the reference's NMOS bias line, loaded like one user
* Its drain sits on a quiet bench source at the storage voltage: on the storage
* node, which carries the drivers' milliamps, the meter's 10 nA came out in
* rounding steps of about 1 nA whenever the clock ran.
vmonsupply mon_s 0 {vdd}
vmonmeter mon_s mon_d 0
xmon mon_d xdut.xctl.VBN 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1
* The meter is read through a 1 us low-pass (1 V a nA). Each switch and level
* shifter edge kicks the bias line for a few nanoseconds, up to 80% of the
* monitor current at phase 180's change from HOLD_P to HOLD_N; that is coupling,
* not settling. The filter itself settles within 5% in 3 us.
hmonsense mon_i 0 vmonmeter 1e9
rmonfilter mon_i mon_f 1meg
cmonfilter mon_f 0 1p

.control
save i(vlmeter) v(mon_f) v(sto) v(VSTO) v(PA) v(PB) v(xdut.pbat_g) v(VCTL)
alter vinvsel dc = $&vcore

* RUN TO THE END OF THE FIRST DELIVERY
* The run halts at the first drain, follows the battery switch's gate through
* the delivery and stops 200 ns after the switch opens.
stop when i(vlmeter) > 1m
tran 20n 4m 0 $&stepcap uic
let tdrain = time[length(time) - 1]
let vgate = v(VCTL)[length(time) - 1]/2
delete all
stop when v(xdut.pbat_g) lt $&vgate
resume
delete all
stop when v(xdut.pbat_g) gt $&vgate
resume
* The figures need 200 ns past the opening. The run goes 1 us further, because
* a stop on time can leave the last point short of its time.
let tneed = time[length(time) - 1] + 200n
let tlast = tneed + 1u
delete all
stop when time gt $&tlast
resume
let window_reached = time[length(time) - 1] ge tneed

* REFERENCE SETTLING
* against its value just ahead of the first drain, because the transfer
* itself moves the bias lines
let tref = tdrain - 5u
let tref_start = tdrain - 25u
meas tran ifinal avg v(mon_f) from=$&tref_start to=$&tref
let error = abs(v(mon_f)/ifinal - 1)*(time lt tref)
meas tran tsettle when error=0.05 cross=last
let settle_us = (tsettle - en_start)*1e6

* FIRST DRAIN
* Storage energy up to the battery switch's opening, against CP's energy at the peak.
meas tran topen when v(xdut.pbat_g)=$&vgate rise=1 td=$&tdrain
let tlook = tdrain - 50u
let vcp = abs(v(PA) - v(PB))
meas tran vpeak max vcp from=$&tlook to=$&tdrain
let psto = v(VSTO)*(v(VSTO) - v(sto))*1e3
let tend = topen + 100n
meas tran efirst integ psto from=$&tdrain to=$&tend
let first_drain_pct = 100*efirst/(0.5*22n*vpeak*vpeak)
let drain_ms = tdrain*1e3

echo "window_reached = $&window_reached"
echo "settle_us = $&settle_us"
echo "first_drain_pct = $&first_drain_pct"
echo "peak_v = $&vpeak"
echo "drain_ms = $&drain_ms"
rusage totcputime
.endc
.end
