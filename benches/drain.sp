drain: positive-peak drain of the bench transducer capacitance through the power stage into storage
.include spice/power_stage.sp
.option method=gear reltol=1e-4
.param tclk=62.5n quarter=37 t_hold=300n t_lead=6n
.param t_drain={t_hold + tclk}
.param t_deliver={t_drain + quarter*tclk}
.param t_trip={t_deliver + 1.5u}
.param t_ny={t_trip + tclk}
.param t_stop={t_ny + 300n}

* TRANSDUCER
* CP starts at 1.0 V with PB held at ground through SBY and NY, as in HOLD_P.
cpz PA PB 22n
cpa PA 0 2p
cpb PB 0 2p
.ic v(PA)=1.0 v(PB)=0

* INDUCTOR
vlmeter LX lx1 0
lind lx1 lx2 100u
rind lx2 LY 3.4

* STORAGE
vsto sto_src 0 {vdd}
rsto sto_src sto 0.5
csto sto 0 1u
vsto_meter VSTO sto 0
vctl_meter sto VCTL 0

* REQUESTS
* Level-shifter outputs behind 1 kohm with 2 ns edges, on the 16 MHz clock
vsax sax_src 0 pwl(0 0 {t_drain} 0 {t_drain + 2n} {vdd})
vsbx sbx_src 0 0
vsay say_src 0 0
vsby sby_src 0 pwl(0 {vdd} {t_deliver} {vdd} {t_deliver + 2n} 0)
vnx nx_src 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 2n} 0 {t_deliver} 0 {t_deliver + 2n} {vdd})
vny ny_src 0 pwl(0 {vdd} {t_deliver} {vdd} {t_deliver + 2n} 0 {t_ny} 0 {t_ny + 2n} {vdd})
vpbat pbat_src 0 pwl(0 0 {t_deliver} 0 {t_deliver + 2n} {vdd} {t_ny} {vdd} {t_ny + 2n} 0)
vpinv pinv_src 0 0
vsafe safe_src 0 0
* TRIP_H stands in for the zero-current sensor, timed from a first run.
vtrip trip_src 0 pwl(0 0 {t_trip} 0 {t_trip + 2n} {vdd} {t_ny + tclk} {vdd} {t_ny + tclk + 2n} 0)
rsax sax_src SAX_H 1k
rsbx sbx_src SBX_H 1k
rsay say_src SAY_H 1k
rsby sby_src SBY_H 1k
rnx nx_src NX_H 1k
rny ny_src NY_H 1k
rpbat pbat_src PBAT_H 1k
rpinv pinv_src PINV_H 1k
rsafe safe_src SAFE_H 1k
rtrip trip_src TRIP_H 1k

* DUT
xdut PA PB LX LY VSTO_ps VCTL 0 SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H
+ PBAT_G PINV_G power_stage
vsto_pin VSTO_ps VSTO 0

.control
save v(PA) v(PB) v(LY) v(VSTO) v(VCTL) v(PBAT_G) v(xdut.sby_g) i(vlmeter) i(vsto_pin) i(vctl_meter)
foreach quarter 37 38
  alterparam quarter = $quarter
  alterparam t_trip = 10u
  reset

  * FIRST RUN FINDS THE ZERO CROSSING
  let t_deliver = 300n + 62.5n + $quarter*62.5n
  let t_stop = t_deliver + 1.2u
  tran 1n $&t_stop 0 5n
  meas tran t_zero when i(vlmeter)=0 fall=1 from=$&t_deliver
  let t_trip = t_zero - 6n
  alterparam t_trip = $&t_trip
  reset

  * SECOND RUN WITH TRIP_H TIMED
  let t_stop = t_trip + 62.5n + 300n
  tran 0.2n $&t_stop 0 1n
  let t_late = t_deliver + 100n
  meas tran vpa_end find v(PA) at=$&t_late
  meas tran vpb_end find v(PB) at=$&t_late
  let residual = 1000*(vpa_end - vpb_end)
  meas tran i_peak max i(vlmeter) from=0 to=$&t_deliver
  let i_peak_ma = 1000*i_peak

  meas tran vsto_end find v(VSTO) at=$&t_deliver

  * body diodes: LY out of the rails around the change into delivery
  let outside = (v(LY) gt (v(VSTO) + 0.3)) + (v(LY) lt -0.3)
  let t_from = t_deliver - 10n
  let t_to = t_deliver + 200n
  meas tran diode integ outside from=$&t_from to=$&t_to
  let diode_ns = diode*1e9
  let ly_over = v(LY) - v(VSTO)
  meas tran ly_over_max max ly_over from=$&t_from to=$&t_to
  let ly_over_mv = 1000*ly_over_max

  * break-before-make: SBY below its threshold until PBAT starts to conduct
  let pbat_on = vsto_end - 0.6
  meas tran t_sby_off when v(xdut.sby_g)=0.6 fall=1 from=$&t_from
  meas tran t_pbat_on when v(PBAT_G)=$&pbat_on fall=1 from=$&t_from
  let gap_ns = (t_pbat_on - t_sby_off)*1e9

  * current left in the inductor when PBAT opens
  let g_half = vsto_end - 0.5
  meas tran t_open when v(PBAT_G)=$&g_half rise=1 from=$&t_deliver
  meas tran i_open find i(vlmeter) at=t_open
  let i_open_pct = 100*i_open/i_peak

  let power = v(VSTO)*i(vsto_pin)
  meas tran energy integ power from=$&t_from
  let deliver_nj = energy*1e9
  let vctl_power = v(VCTL)*i(vctl_meter)
  meas tran drive_energy integ vctl_power from=0
  let drive_nj = drive_energy*1e9

  echo "residual_cp_mv_q$quarter = $&residual"
  echo "i_peak_ma_q$quarter = $&i_peak_ma"
  echo "diode_ns_into_deliver_q$quarter = $&diode_ns"
  echo "gap_ns_into_deliver_q$quarter = $&gap_ns"
  echo "ly_over_vsto_mv_q$quarter = $&ly_over_mv"
  echo "i_open_pct_q$quarter = $&i_open_pct"
  echo "deliver_nj_q$quarter = $&deliver_nj"
  echo "drive_nj_q$quarter = $&drive_nj"
end
.endc
.end
