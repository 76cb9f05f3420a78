* bias reference start-up and settling

.param tstop = 400u

* SUPPLIES
vctl vctl 0 {vdd}
vusers vusers 0 {vdd}
ven en_src 0 pulse(0 {vdd} 10u 2n 2n 1 2)
ren en_src en_h 1k

xdut en_h ready_h vbn vbp vctl 0 bias_reference

* USER LOAD
* One NMOS unit mirror is measured, the other nine and ten PMOS gates load the lines.
vmeas iu_drain 0 1.35
xmeas iu_drain vbn 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1
xloadn vusers vbn 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=9
xloadp 0 vbp vusers vusers sg13_hv_pmos w=2u l=5u ng=1 m=10
cwire_vbn vbn 0 100f $ wire estimate 100 fF
cwire_vbp vbp 0 100f $ wire estimate 100 fF
cwire_ready ready_h 0 10f $ wire estimate 10 fF
xready_load vusers ready_h 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1

.option method=gear reltol=1e-4
.save i(vmeas) i(vctl) v(ready_h) v(vctl)
.tran 50n {tstop} 0 10u

.control
run
let iu = -i(vmeas)
let ivctl = -i(vctl)
meas tran iu_final avg iu from=360u to=400u
meas tran ivctl_final avg ivctl from=360u to=400u
meas tran t_ready when v(ready_h)=1.2 rise=1

* READY_H edge, 10 to 90% of the supply
let vfinal = v(vctl)[length(time) - 1]
let v10 = 0.1 * vfinal
let v90 = 0.9 * vfinal
meas tran t_ready_10 when v(ready_h)=$&v10 rise=1
meas tran t_ready_90 when v(ready_h)=$&v90 rise=1

* last time IU was outside 5% of its final value
let band = abs(iu - iu_final) - 0.05 * iu_final
let n = length(band)
let k = n - 1
let t_settle = 0
while k > 0
  if band[k] > 0
    let t_settle = time[k]
    break
  end
  let k = k - 1
end

let settle_us = (t_settle - 10u) * 1e6
let ready_us = (t_ready - 10u) * 1e6
let ready_edge_ns = (t_ready_90 - t_ready_10) * 1e9
let iu_na = iu_final * 1e9
let ivctl_na = ivctl_final * 1e9
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_edge_ns = $&ready_edge_ns"
echo "iu_na = $&iu_na"
echo "ivctl_na = $&ivctl_na"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
