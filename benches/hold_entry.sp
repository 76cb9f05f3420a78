hold_entry: EN falls in HOLD_N with PB charged, pads and entry time from SAFE on
.param src_delay=0.3m src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.csparam stepcap={step_cap}
.include benches/fixture_late_reset.sp

* EN is pulled low at t_drop, 0.67 ms after the first positive-peak drain
* begins near 2.15 ms, and stays low. The macro is then in HOLD_N: SAY and NY
* ground PA, NX is closed and PB is free and charged. The requests reach the
* safe-entry cell through the macro's own path: SAFE_H from the supervisor, its
* core shifter, the sequencer's reset and the request shifters. A conductance
* of 10 mS pulls EN to about a tenth of the core supply; an ideal switch, or a
* trigger that read the circuit, stopped the run on a small timestep.
.param t_drop=2.82m
.csparam tdrop={t_drop}
vdrop drop 0 pwl(0 0 {t_drop} 0 {t_drop+2n} 1)
bdrop EN 0 i = v(EN) * v(drop) * 10m

.control
save v(PA) v(PB) v(LX) v(LY) v(VSTO) v(VCTL) v(drop) v(xdut.SAFE_H) v(xdut.ENTRY_DONE_H)
+ v(xdut.xctl.safe) v(xdut.xctl.sby) v(xdut.xps.say_g) v(xdut.xps.ny_g) v(xdut.xps.nx_g)
+ v(xdut.xps.sby_g) v(xdut.xps.sax_g) v(xdut.xps.sbx_gn) i(vlmeter)
alter vinvsel dc = $&vcore
tran 20n 3.13m 0 $&stepcap uic
let half = v(VCTL)[length(time) - 1]/2
let ttrig = tdrop
let il = abs(i(vlmeter))
meas tran tdrain when il=5m rise=1
meas tran pb_trig find v(PB) at=$&ttrig
meas tran tsafe when v(xdut.SAFE_H)=$&half rise=1 from=$&ttrig
meas tran tdone when v(xdut.ENTRY_DONE_H)=$&half rise=1 from=$&tsafe

* HOLD_N AT THE DROP
let hold_n = 1
foreach gate say_g ny_g nx_g
  meas tran gate_at_drop find v(xdut.xps.$gate) at=$&ttrig
  if gate_at_drop < half
    let hold_n = 0
  end
end
meas tran gate_at_drop find v(xdut.xps.sby_g) at=$&ttrig
if gate_at_drop > half
  let hold_n = 0
end

* RESET DELAY OF THE SEQUENCER VIEW
* from its SAFE input to the SBY request of the reset pattern, added delay included
let core_half = vcore/2
meas tran seq_delay trig v(xdut.xctl.safe) val=$&core_half rise=1 td=$&ttrig
+ targ v(xdut.xctl.sby) val=$&core_half rise=1 td=$&ttrig
let view_safe_to_sby_ps = seq_delay*1e12

* PADS FROM SAFE ON
let low_worst = 10
let over_worst = -10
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

let pad_low_v = low_worst
let pad_over_v = over_worst
let entry_us = (tdone - tsafe)*1e6
let pb_trigger_v = pb_trig
let hold_n_at_drop = hold_n
echo "drain from $&tdrain, EN falls from $&ttrig, SAFE_H at $&tsafe"
echo "hold_n_at_drop = $&hold_n_at_drop"
echo "pb_trigger_v = $&pb_trigger_v"
echo "view_safe_to_sby_ps = $&view_safe_to_sby_ps"
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"
echo "entry_us = $&entry_us"
rusage totcputime
.endc
.end
