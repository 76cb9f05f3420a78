* charge comparator trip, current and decision time

.param vtest = {vdd}
.param tquiet = 100u

* SUPPLIES
* VCTL is joined to VSTO on the chip, so both sit at vtest. The comparator's two supply
* pins have their own ammeters, so its current is read apart from the bias reference's.
* EN_H stays low for 100 us, then rises once for 1 us. The reference's own current is read
* once it has settled, 50 to 100 us after the enable.
* The corners at 104 and 108 us only place time points for the current after the enable.
* With every node held, the comparator settles within a few steps of its falling edge, and
* the next step could otherwise pass over the whole window.
vsto vsto 0 {vtest}
vmeas_sto vsto dut_sto 0
vmeas_ctl vsto dut_ctl 0
ven en_src 0 pwl(0 0 {tquiet} 0 {tquiet + 2n} 3.4 {tquiet + 1.002u} 3.4 {tquiet + 1.004u} 0
+ {tquiet + 4u} 0 {tquiet + 8u} 0)
ren en_src en_h 1k

* BIAS REFERENCE
* Enabled from the start, with the bias lines' wire load of the controller.
vref_en ref_src 0 pwl(0 0 1u 0 1.01u 3.4)
rref_en ref_src ref_en 1k
xref ref_en ready_h vbn vbp vsto 0 bias_reference
cvbn vbn 0 150f $ wire estimate 150 fF
cvbp vbp vsto 150f $ wire estimate 150 fF
cready ready_h 0 10f $ wire estimate 10 fF

xdut dut_sto en_h full_h vbn vbp dut_ctl 0 charge_comparator

* OUTPUT LOAD
* Level shifter input, estimated as one small gate and 10 fF of wire.
vload vload 0 1.2
xload vload full_h 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
cwire full_h 0 10f $ wire estimate 10 fF

.option method=gear reltol=1e-4 rshunt=1e12
.save v(vsto) v(en_h) v(full_h) i(vsto) i(vmeas_sto) i(vmeas_ctl)

.control
setplot const
let quiet_na = 0
let bias_na = 0
let ien_ua = 0
let qen_pc = 0
let ioff_na = 0
let full_low_v = 0
let decide_ns = 0

* CURRENT AT THE CORNER'S SUPPLY
tran 50n 200u 0 10u
let idut = i(vmeas_sto) + i(vmeas_ctl)
let iref = -i(vsto) - idut
meas tran iquiet avg idut from=50u to=100u
meas tran ibias avg iref from=150u to=200u
meas tran ien avg idut from=100.5u to=100.95u
meas tran qen integ idut from=99.9u to=103u
meas tran ioff avg idut from=104u to=108u
meas tran full_low max v(full_h) from=100u to=101.5u
let const.quiet_na = iquiet * 1e9
let const.bias_na = ibias * 1e9
let const.ien_ua = ien * 1e6
let const.qen_pc = qen * 1e12
let const.ioff_na = ioff * 1e9
let const.full_low_v = full_low
destroy all
setplot const

* DECISION TIME AT THE TOP OF THE BAND
alter vsto dc = 3.3
tran 50n 102u 0 10u
meas tran ten when v(en_h)=1.5 rise=1
meas tran tdecide when v(full_h)=1.2 rise=1
let const.decide_ns = (tdecide - ten) * 1e9
destroy all
setplot const

* TRIP BY BISECTION
* Each probe holds storage at one level and enables the comparator once, the way the
* sequencer does at a peak, so seven short runs give the trip to 1 mV. A slow ramp needs
* one enable per step and cost more than twice the CPU. The trip lies in (low, high], and
* a part that never trips reports the top of the search, one that always trips its bottom.
* FULL_H counts only within 0.9 us of the enable, because the sequencer reads FULL 15
* clocks after it raises the enable and the reference is still settling until then.
let low = 3.2
let high = 3.32
let step = 0
while step < 7
  let probe = (low + high) / 2
  alter vsto dc = $&probe
  tran 50n 102u 0 10u
  meas tran full_max max v(full_h) from=100u to=100.9u
  if full_max > 1.2
    let const.high = probe
  else
    let const.low = probe
  end
  destroy all
  setplot const
  let step = step + 1
end

let trip_v = high
echo "trip_v = $&trip_v"
echo "ien_ua = $&ien_ua"
echo "qen_pc = $&qen_pc"
echo "ioff_na = $&ioff_na"
echo "quiet_na = $&quiet_na"
echo "bias_na = $&bias_na"
echo "full_low_v = $&full_low_v"
echo "decide_ns = $&decide_ns"
.endc
.end
