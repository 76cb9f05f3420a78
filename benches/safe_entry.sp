safe_entry: SAFE raised in each hold and at three points of a drain, pads and entry time
.include spice/power_stage.sp
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=3e-16 rshunt=1e12 itl4=100

* CASES
* 1 HOLD_N with PB charged, 2 HOLD_P with PA charged, 3 to 5 DRAIN_N with SAFE
* at 1.2, 2.2 and 0.3 us into the drain, 6 DRAIN_P at 1.2 us. The drains start at
* 1 us from the hold, and NX opens one clock before the free pad's X switch closes.
.param case=1
.param drain={case >= 3}
.param neg={case != 2 && case != 6}
.param t_safe={case == 3 || case == 6 ? 2.2u : case == 4 ? 3.2u : case == 5 ? 1.3u : 1u}
* the free pad starts at the INVEST 12 peak, never above storage
.param v_free={min(2.6, vdd - 0.1)}

* SUPPLIES
vsto VSTO 0 {vdd}
vctl VCTL 0 {vdd}

* TRANSDUCER AND INDUCTOR
cpz PA PB 22n
ipz PB PA sin(0 20u 285.7 0 0 0)
cpa PA 0 2p
cpb PB 0 2p
.ic v(PB)={neg ? v_free : 0} v(PA)={neg ? 0 : v_free}
vlmeter LX lx1 0
lind lx1 lx2 100u
rind lx2 LY 3.4
clx LX 0 2p
cly LY 0 2p

* REQUESTS
* Level-shifter outputs behind 1 kohm with 2 ns edges
vsax sax_src 0 pwl(0 0 1.0625u 0 1.0645u {vdd*drain*(1-neg)})
vsay say_src 0 {vdd*neg}
vsbx sbx_src 0 pwl(0 0 1.0625u 0 1.0645u {vdd*drain*neg})
vsby sby_src 0 {vdd*(1-neg)}
vnx nx_src 0 pwl(0 {vdd} 1u {vdd} 1.002u {vdd*(1-drain)})
vny ny_src 0 {vdd}
vsafe safe_src 0 pwl(0 0 {t_safe} 0 {t_safe+2n} {vdd})
rsax sax_src SAX_H 1k
rsay say_src SAY_H 1k
rsbx sbx_src SBX_H 1k
rsby sby_src SBY_H 1k
rnx nx_src NX_H 1k
rny ny_src NY_H 1k
rpbat PBAT_H 0 1k
rpinv PINV_H 0 1k
rtrip TRIP_H 0 1k
rsafe safe_src SAFE_H 1k
* SAFE_H wire and the supervisor's input
csafe SAFE_H 0 300f
cdone ENTRY_DONE_H 0 10f
* the SAFE core shifter's input with its wire
ctaken SAFE_TAKEN_H 0 310f

xdut PA PB LX LY VSTO VCTL 0 SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H
+ PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H power_stage

.control
save v(PA) v(PB) v(LX) v(LY) v(VSTO) v(SAFE_H) v(ENTRY_DONE_H) i(vctl)
+ v(xdut.sax_g) v(xdut.say_g) v(xdut.sbx_gn) v(xdut.sby_g) v(xdut.nx_g) v(xdut.ny_g)
let low_worst = 10
let over_worst = -10
let entry_worst = 0
let closed_all = 1

foreach case 1 2 3 4 5 6
  alterparam case = $case
  reset
  tran 5n 310u 0 2u
  let v_sto = v(VSTO)[0]
  let half = v_sto/2
  meas tran tsafe when v(safe_src)=$&half rise=1

  * PADS FROM SAFE ON
  foreach pad PA PB LX LY
    let over = v($pad) - v(VSTO)
    meas tran padmin min v($pad) from=$&tsafe
    meas tran padmax max over from=$&tsafe
    if padmin < low_worst
      let low_worst = padmin
    end
    if padmax > over_worst
      let over_worst = padmax
    end
  end

  * ENTRY TIME AND FINAL STATE
  meas tran tdone when v(ENTRY_DONE_H)=$&half rise=1
  let entry_us = (tdone - tsafe)*1e6
  if entry_us > entry_worst
    let entry_worst = entry_us
  end
  foreach gate sax_g say_g sbx_gn sby_g nx_g ny_g
    meas tran gate_end find v(xdut.$gate) at=309u
    if gate_end < v_sto - 0.1
      let closed_all = 0
    end
  end

  echo "case $case: SAFE at $&tsafe, entry over after $&entry_us us, lowest pad so far $&low_worst, highest above storage $&over_worst"
end

let pad_low_v = low_worst
let pad_over_v = over_worst
let entry_us_max = entry_worst
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"
echo "entry_us = $&entry_us_max"
echo "closed_all = $&closed_all"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
