Zero-current sensor ending deliveries of 13.9, 15 and 33 mA drain peaks through the battery switch

* LEG SETTINGS
* v_cp sets the drain peak and i_nom the time the delivery may take at most.
.param tclk=62.5n quarter=38
.param v_cp=1.0 i_nom=13.9m

* PHASE EDGES
* NX opens a clock before SBX closes, the sensor is enabled and auto-zeroed
* for the drain's last four clocks, and PBAT is requested as NX closes. The Y
* switches open a clock later. PBAT_H falls once the longest delivery at this
* storage voltage is over, and EN_H a clock after it. Each run stops as PBAT_H
* falls.
.param t_break={2*tclk}
.param t_drain={t_break + tclk}
.param t_make={t_drain + quarter*tclk}
.param t_az={t_make - 4*tclk}
.param t_deliver={t_make + tclk}
.param t_done={t_deliver + (floor(i_nom*100u/(vdd*tclk)) + 3)*tclk}
.param t_off={t_done + tclk}

* STORAGE AND CONTROL SUPPLY
vsto sto_src 0 {vdd}
rsto sto_src sto 0.5
csto sto 0 1u
vpbat_meter sto VSTO 0
vctl_meter sto VCTL 0

* TRANSDUCER AND INDUCTOR
* The bench drains CP from PB, as in DRAIN_N, because SBX also passes a pad
* near storage and so reaches the 33 mA peak. PA is the grounded pad.
cpz PB 0 22n
cpb PB 0 2p
.ic v(PB)={v_cp}
vlmeter LX lx1 0
lind lx1 lx2 100u
rind lx2 LY 3.4

* DRAIN SWITCHES
* SBX and NX only set up the drain, so their gates come straight from the
* bench through 100 ohm, with slow edges where the inductor carries no current.
vsbxn sbxn_src 0 pwl(0 0 {t_drain} 0 {t_drain + 10n} {vdd})
vsbxp sbxp_src 0 pwl(0 {vdd} {t_drain} {vdd} {t_drain + 10n} 0)
vnx nx_src 0 pwl(0 {vdd} {t_break} {vdd} {t_break + 10n} 0 {t_make} 0 {t_make + 2n} {vdd})
rsbxn sbxn_src sbx_gn 100
rsbxp sbxp_src sbx_gp 100
rnx nx_src nx_g 100
xsbx PB LX sbx_gn sbx_gp VSTO 0 switch_sbx
xnx LX nx_g 0 switch_nx

* REQUESTS
* Level-shifter outputs behind 1 kohm with 2 ns edges, on the 16 MHz clock.
vsay say_src 0 pwl(0 {vdd} {t_deliver} {vdd} {t_deliver + 2n} 0)
vny ny_src 0 pwl(0 {vdd} {t_deliver} {vdd} {t_deliver + 2n} 0 {t_done} 0 {t_done + 2n} {vdd})
vpbat pbat_src 0 pwl(0 0 {t_make} 0 {t_make + 2n} {vdd} {t_done} {vdd} {t_done + 2n} 0)
ven en_src 0 pwl(0 0 {t_az} 0 {t_az + 2n} {vdd} {t_off} {vdd} {t_off + 2n} 0)
vaz az_src 0 pwl(0 0 {t_az} 0 {t_az + 2n} {vdd} {t_make} {vdd} {t_make + 2n} 0)
vsafe safe_src 0 0
vsby sby_src 0 0
vcore core_src 0 {vdd_core}
rsay say_src SAY_H 1k
rny ny_src NY_H 1k
rpbat pbat_src PBAT_H 1k
ren en_src ZEN_H 1k
raz az_src AZ_H 1k
rsafe safe_src SAFE_H 1k
rsby sby_src sby_g 1k
rcore core_src VDD 1k

* Y SWITCHES AND BATTERY SWITCH
* As in the power stage. PINV stays open, so its gate is tied to VCTL.
xsay_drv SAY_H SAFE_H PBAT_G VCTL LY say_g VCTL 0 gate_driver_y
xny_drv NY_H SAFE_H TRIP_H 0 PBAT_G VCTL ny_g VCTL 0 gate_driver_ny
xpbat_drv PBAT_H TRIP_H SAFE_H ny_g say_g sby_g LY PBAT_G VCTL 0 battery_driver
xsay 0 LY say_g 0 switch_say
xny LY ny_g 0 switch_ny
xpbat LY VSTO PBAT_G battery_switch

* SENSOR
* Every pin that can carry supply current has its own meter.
vzcs_sto VSTO zcs_sto 0
vzcs_ly LY zcs_ly 0
vzcs_ctl VCTL zcs_ctl 0
* The sensor draws nothing from the reference lines, so they are tied off.
xzcs zcs_ly zcs_sto ZEN_H AZ_H PBAT_G TRIP_H 0 VCTL zcs_ctl 0 zero_current_sensor
xdone TRIP_H zcs_done VDD 0 level_down
cdone zcs_done 0 10f

* WIRE LOADS
cw_say_g say_g 0 100f      $ wire estimate 100 fF
cw_ny_g ny_g 0 100f        $ wire estimate 100 fF
cw_pbat_g PBAT_G 0 200f    $ wire estimate 200 fF
cw_ly LY 0 500f            $ wire estimate 500 fF
cw_lx LX 0 500f            $ wire estimate 500 fF
cw_pb PB 0 500f            $ wire estimate 500 fF
* TRIP_H runs to the PINV driver (its input inverter, about 10 fF) and the shifter
cw_trip TRIP_H 0 30f

* The default tolerances stopped about one run in three with timestep too small
* where the inductor current crossed zero through the large switches, and some
* mismatch samples failed their operating point on cut-off stack nodes.
.option method=gear reltol=1e-4 abstol=1e-11 trtol=1 rshunt=1e12

.control
save v(PBAT_G) v(TRIP_H) i(vlmeter) i(vzcs_sto) i(vzcs_ly) i(vzcs_ctl)

* LEGS
* v_cp gives each leg its drain peak within about 0.5% at every corner.
set legs  = ( p13m9   p15m   p33m   )
set peaks = ( 13.9e-3 15e-3  33e-3  )
set v_cps = ( 0.984   1.062  2.35   )
let tclk = 62.5n
let quarter = 38
let v_sto = @vsto[dc]
let half = v_sto / 2
let residual_pct = 0
let peak_error_pct = 0
let on_ua = 0

foreach k 1 2 3
  set leg = $legs[$k]
  let i_nom = $peaks[$k]
  let v_cp = $v_cps[$k]
  if v_cp > v_sto
    let v_cp = v_sto
  end
  alterparam v_cp = $&v_cp
  alterparam i_nom = $&i_nom
  reset

  * The same edges as the .param table.
  let t_make = (3 + quarter)*tclk
  let t_az = t_make - 4*tclk
  let t_deliver = t_make + tclk
  let t_done = t_deliver + (floor(i_nom*100u/(v_sto*tclk)) + 3)*tclk
  tran 2n $&t_done 0 10n

  * CURRENT AT THE OPENING
  meas tran peak max i(vlmeter)
  meas tran trip when v(TRIP_H)=$&half rise=1
  meas tran open when v(PBAT_G)=$&half rise=1
  meas tran i_trip find i(vlmeter) when v(TRIP_H)=$&half rise=1
  meas tran i_open find i(vlmeter) when v(PBAT_G)=$&half rise=1
  let share = 100 * abs(i_open) / peak
  if share > residual_pct
    let residual_pct = share
  end
  let peak_error = 100 * abs(peak / i_nom - 1)
  if peak_error > peak_error_pct
    let peak_error_pct = peak_error
  end

  * SENSOR SUPPLY CURRENT
  * Every pin, while enabled from the auto-zero to the end of the delivery.
  * The disabled current is the sensor_idle bench's.
  let t_on = t_az + 10n
  meas tran q_sto integ i(vzcs_sto) from=$&t_on to=$&t_done
  meas tran q_ly integ i(vzcs_ly) from=$&t_on to=$&t_done
  meas tran q_ctl integ i(vzcs_ctl) from=$&t_on to=$&t_done
  let on_now = 1e6 * (q_sto + q_ly + q_ctl) / (t_done - t_on)
  if on_now > on_ua
    let on_ua = on_now
  end

  let peak_ma = 1e3 * peak
  let trip_ma = 1e3 * i_trip
  let open_ma = 1e3 * i_open
  let delay_ns = 1e9 * (open - trip)
  let ctl_ua = 1e6 * q_ctl / (t_done - t_on)
  let sto_ua = 1e6 * q_sto / (t_done - t_on)
  let ly_ua = 1e6 * q_ly / (t_done - t_on)
  echo "peak_ma_$leg = $&peak_ma"
  echo "trip_ma_$leg = $&trip_ma"
  echo "open_ma_$leg = $&open_ma"
  echo "residual_pct_$leg = $&share"
  echo "trip_to_open_ns_$leg = $&delay_ns"
  echo "vctl_ua_$leg = $&ctl_ua"
  echo "vsto_ua_$leg = $&sto_ua"
  echo "ly_ua_$leg = $&ly_ua"
end

echo "residual_pct = $&residual_pct"
echo "peak_error_pct = $&peak_error_pct"
echo "zcs_on_ua = $&on_ua"
.endc
.end
