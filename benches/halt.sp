* charge comparator trip on a slow storage ramp

.param tquiet = 300u
.param tstop = 1100u
.param period = 10u

* SUPPLIES
* VCTL is joined to VSTO on the chip, so both follow the ramp. EN_H stays low for the
* first 300 us to show that the disabled comparator is quiet over long time steps.
vsto vsto 0 pwl(0 3.15 {tquiet} 3.15 {tstop} 3.35)
vctl vctl vsto 0
ven en_src 0 pulse(0 3.4 {tquiet + period - 1u} 2n 2n 1u {period})
ren en_src en_h 1k

xdut vsto en_h full_h 0 vctl vctl 0 charge_comparator

* OUTPUT LOAD
* Level shifter input, estimated as one small gate and 10 fF of wire.
vload vload 0 1.2
xload vload full_h 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
cwire full_h 0 10f $ wire estimate 10 fF

.option method=gear reltol=1e-4 rshunt=1e12
.save v(vsto) v(en_h) v(full_h) i(vsto) i(vctl)
.tran 50n {tstop} 0 10u

.control
run
let itotal = -i(vsto)
meas tran tfull when v(full_h)=1.2 rise=1
meas tran trip find v(vsto) at=tfull
meas tran iquiet avg itotal from=50u to=300u
meas tran ten when v(en_h)=1.5 rise=1
meas tran ien avg itotal from={ten + 0.5u} to={ten + 0.95u}
meas tran ioff avg itotal from={ten + 2u} to={ten + 8u}
meas tran tlast when v(en_h)=1.5 rise=last
meas tran tdecide when v(full_h)=1.2 rise=last

let trip_v = trip
let ien_ua = ien * 1e6
let ioff_na = ioff * 1e9
let quiet_na = iquiet * 1e9
let decide_ns = (tdecide - tlast) * 1e9
echo "trip_v = $&trip_v"
echo "ien_ua = $&ien_ua"
echo "ioff_na = $&ioff_na"
echo "quiet_na = $&quiet_na"
echo "decide_ns = $&decide_ns"
.endc
.end
