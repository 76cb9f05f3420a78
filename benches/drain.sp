drain: drains, deliveries, trips, investment and dump of the bench transducer through the power stage, in the sequencer's phase order
.include spice/power_stage.sp
.option method=gear reltol=1e-4 rshunt=1e12

* RUN SETTINGS
* chain 1 drains PA from HOLD_P, chain 2 drains PB from HOLD_N, and chain 3
* starts in INVEST from OPEN_P with no current. far parks the edges a run never reaches.
.param tclk=62.5n far=1
.param chain=1 quarter=38 invest=0 v_cp=1.0 t_trip={far}
.param invested={chain != 2 && invest > 0}

* PHASE EDGES
.param t_break={4*tclk}
.param t_drain={t_break + tclk}
.param t_make={t_drain + quarter*tclk}
.param t_deliver={t_make + tclk}
.param t_arm={t_deliver + tclk}
.param t_open={chain == 3 ? t_break : (floor(t_trip/tclk) + 3)*tclk}
.param t_clamp={t_open + tclk}
.param t_to_hold={t_open + 2*tclk}
.param t_hold_next={t_open + 3*tclk}
.param t_invest_make={t_open + invest*tclk}
.param t_dump_make={t_invest_make + tclk}
.param t_dump_join={t_dump_make + tclk}
.param t_dump={t_dump_join + tclk}
.param t_dump_break={t_dump + (quarter - 2)*tclk}
.param t_dump_end={t_dump_break + tclk}

* REQUEST EDGES
.param sax_0={vdd*(chain == 3)}
.param sax_up={chain == 2 ? far : chain == 3 ? t_break : t_drain}
.param sax_down={chain == 2 ? far + 1 : invested ? t_dump : t_hold_next}
.param sbx_up={chain == 2 ? t_drain : invested ? t_dump_join : far}
.param sbx_down={chain == 2 ? t_to_hold : invested ? t_dump_break : far + 1}
.param say_0={vdd*(chain == 2)}
.param say_edge={chain == 2 ? t_deliver : invested ? t_invest_make : t_to_hold}
.param sby_0={vdd*(chain == 1)}
.param sby_edge={chain == 1 ? t_deliver : chain == 2 ? t_clamp : far}
.param nx_down={chain == 3 ? t_dump : t_break}
.param nx_up={chain == 3 ? t_dump_end : t_make}
.param nx_down2={chain == 3 || !invested ? far : t_dump}
.param nx_up2={chain == 3 || !invested ? far + 1 : t_dump_end}
.param ny_0={vdd*(chain != 3)}
.param ny_down={chain == 3 ? t_break : t_deliver}
.param ny_up={invested ? t_invest_make : t_clamp}
.param pbat_up={chain == 3 ? far : t_make}
.param pbat_down={chain == 3 ? far + 1 : t_open}
.param pinv_up={!invested ? far : chain == 3 ? t_break : t_arm}
.param pinv_down={!invested ? far + 1 : t_dump_make}
.param trip_down={chain == 3 ? far + 1 : t_to_hold}

* TRANSDUCER
cpz PA PB 22n
cpa PA 0 2p
cpb PB 0 2p
.ic v(PA)={chain == 1 ? v_cp : 0} v(PB)={chain == 2 ? v_cp : 0}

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
* Level-shifter outputs behind 1 kohm with 2 ns edges, on the 16 MHz clock.
* TRIP_H stands in for the zero-current sensor and is timed from a first run.
vsax sax_src 0 pwl(0 {sax_0} {sax_up} {sax_0} {sax_up + 2n} {vdd} {sax_down} {vdd} {sax_down + 2n} 0)
vsbx sbx_src 0 pwl(0 0 {sbx_up} 0 {sbx_up + 2n} {vdd} {sbx_down} {vdd} {sbx_down + 2n} 0)
vsay say_src 0 pwl(0 {say_0} {say_edge} {say_0} {say_edge + 2n} {vdd - say_0})
vsby sby_src 0 pwl(0 {sby_0} {sby_edge} {sby_0} {sby_edge + 2n} {vdd - sby_0})
vnx nx_src 0 pwl(0 {vdd} {nx_down} {vdd} {nx_down + 2n} 0 {nx_up} 0 {nx_up + 2n} {vdd}
+ {nx_down2} {vdd} {nx_down2 + 2n} 0 {nx_up2} 0 {nx_up2 + 2n} {vdd})
vny ny_src 0 pwl(0 {ny_0} {ny_down} {ny_0} {ny_down + 2n} 0 {ny_up} 0 {ny_up + 2n} {vdd})
vpbat pbat_src 0 pwl(0 0 {pbat_up} 0 {pbat_up + 2n} {vdd} {pbat_down} {vdd} {pbat_down + 2n} 0)
vpinv pinv_src 0 pwl(0 0 {pinv_up} 0 {pinv_up + 2n} {vdd} {pinv_down} {vdd} {pinv_down + 2n} 0)
vsafe safe_src 0 0
vtrip trip_src 0 pwl(0 0 {t_trip} 0 {t_trip + 2n} {vdd} {trip_down} {vdd} {trip_down + 2n} 0)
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
+ PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H power_stage
* the supervisor's input
cdone ENTRY_DONE_H 0 10f
* the SAFE core shifter's input with its wire
ctaken SAFE_TAKEN_H 0 310f
vsto_pin VSTO_ps VSTO 0

.control
save v(PA) v(PB) v(LX) v(LY) v(VSTO) v(VCTL) v(PBAT_G) v(PINV_G) v(xdut.nx_g) v(xdut.ny_g)
+ v(xdut.say_g) v(xdut.sby_g) v(xdut.sbx_gn) v(xdut.sbx_gp) i(vlmeter) i(vsto_pin) i(vctl_meter)

* RUNS
* trip: none runs past the zero crossing, lead trips 6 ns ahead of it, and pos
* and neg leave +1.4 mA and -1.4 mA when PBAT opens. stop: zero, deliver, open
* (HOLD_N or HOLD_P reached), dump (HOLD_N after the dump) or invest (into DUMP).
* ma sets the current at the LY change, 0 for the 1.0 V drain (about 15 mA).
* A free pad never starts above VSTO, and INVEST_MAKE needs two INVEST clocks.
set names    = ( p_zero p_lead p_ny_pos p_ny_neg p_pinv_neg p_pinv_pos p37_zero p37_lead n_zero n_lead n_pos n_neg p_low p_high n_low n_high i_low i_high )
set chains   = ( 1      1      1        1        1          1          1        1        2      2      2     2     1     1      2     2      3     3      )
set quarters = ( 38     38     38       38       38         38         37       37       38     38     38    38    38    38     38    38     38    38     )
set invests  = ( 0      0      0        0        12         12         0        0        0      0      0     0     0     0      0     0      0     0      )
set mas      = ( 0      0      0        0        0          0          0        0        0      0      0     0     5     40     5     40     5     40     )
set trips    = ( none   lead   pos      neg      neg        pos        none     lead     none   lead   pos   neg   none  none   none  none   none  none   )
set stops    = ( zero   open   open     open     open       dump       zero     open     zero   open   open  open  deliver deliver deliver deliver invest invest )

let tclk = 62.5n
let l_ind = 100u
let z_lc = sqrt(100u/22n)
let v_sto = @vsto[dc]
let far = 1
let t_zero = 0
let t_pos = 0
let t_neg = 0
let i_peak = 0
let trip_delay = 0

* WORST PER COMMUTATION
set steps_all = ( p_hold_drain p_into_deliver p_trip_ny p_trip_pinv p_invest_dump p_dump_end n_hold_drain n_into_deliver n_trip )
foreach step $steps_all
  let diode_{$step} = 0
  foreach pad pa pb lx ly
    let low_{$step}_{$pad} = 100
    let over_{$step}_{$pad} = -100
  end
end

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  set run = $names[$k]
  let chain = $chains[$k]
  let quarter = $quarters[$k]
  let invest = $invests[$k]
  let ma = $mas[$k]
  set trip = $trips[$k]
  set stop = $stops[$k]
  destroy all

  * STIMULUS
  let v_cp = 1.0
  if ma > 0
    let v_cp = ma*1e-3*z_lc
  end
  if v_cp > v_sto
    let v_cp = v_sto
  end
  if chain = 3
    let invest = floor(ma*1e-3*l_ind/(v_sto*tclk) + 0.5) - 1
  end
  if (chain = 3) & (invest < 2)
    let invest = 2
  end
  let t_trip = far
  strcmp is_lead $trip lead
  strcmp is_pos $trip pos
  strcmp is_neg $trip neg
  if $is_lead = 0
    let t_trip = t_zero - 6n
  end
  if $is_pos = 0
    let t_trip = t_pos - trip_delay
  end
  if $is_neg = 0
    let t_trip = t_neg - trip_delay
  end
  alterparam chain = $&chain
  alterparam quarter = $&quarter
  alterparam invest = $&invest
  alterparam v_cp = $&v_cp
  alterparam t_trip = $&t_trip
  reset

  * PHASE EDGES
  * The same as the .param table, for the windows and the stop time.
  let t_break = 4*tclk
  let t_drain = t_break + tclk
  let t_make = t_drain + quarter*tclk
  let t_deliver = t_make + tclk
  let t_open = (floor(t_trip/tclk) + 3)*tclk
  if chain = 3
    let t_open = t_break
  end
  let t_hold_next = t_open + 3*tclk
  let t_invest_make = t_open + invest*tclk
  let t_dump_make = t_invest_make + tclk
  let t_dump = t_dump_make + 2*tclk
  let t_dump_break = t_dump + (quarter - 2)*tclk
  let t_dump_end = t_dump_break + tclk

  set side = p
  if chain = 2
    set side = n
  end
  let from_{$side}_hold_drain = t_break - 10n
  let to_{$side}_hold_drain = t_drain + 200n
  let from_{$side}_into_deliver = t_make - 10n
  let to_{$side}_into_deliver = t_deliver + 200n
  set trip_step = n_trip
  if chain = 1
    set trip_step = p_trip_ny
    if invest > 0
      set trip_step = p_trip_pinv
    end
  end
  let from_{$trip_step} = t_trip - 10n
  let to_{$trip_step} = t_hold_next + 200n
  let from_p_invest_dump = t_invest_make - 10n
  let to_p_invest_dump = t_dump + 200n
  let from_p_dump_end = t_dump_break - 10n
  let to_p_dump_end = t_dump_end + 200n

  strcmp is_stop $stop zero
  if $is_stop = 0
    set steps = ( {$side}_hold_drain {$side}_into_deliver )
    let t_stop = t_deliver + 800n
  end
  strcmp is_stop $stop deliver
  if $is_stop = 0
    set steps = ( {$side}_into_deliver )
    let t_stop = t_deliver + 200n
  end
  strcmp is_stop $stop open
  if $is_stop = 0
    set steps = ( $trip_step )
    let t_stop = t_hold_next + 200n
  end
  strcmp is_stop $stop dump
  if $is_stop = 0
    set steps = ( $trip_step p_invest_dump p_dump_end )
    let t_stop = t_dump_end + 200n
  end
  strcmp is_stop $stop invest
  if $is_stop = 0
    set steps = ( p_invest_dump )
    let t_stop = t_dump + 200n
  end

  tran 0.5n $&t_stop 0 10n
  let pbat_vgs = v(VSTO) - v(PBAT_G)
  let pinv_vgs = v(VSTO) - v(PINV_G)

  * PADS AT EACH COMMUTATION
  let beyond = 0
  foreach pad PA PB LX LY
    let beyond = beyond + (v($pad) lt -0.3) + (v($pad) gt (v(VSTO) + 0.3))
  end
  let beyond = beyond gt 0
  let run_low = 100
  let run_over = -100
  let run_diode = 0
  foreach step $steps
    let t_from = from_{$step}
    let t_to = to_{$step}
    meas tran diode integ beyond from=$&t_from to=$&t_to
    let diode_ns = diode*1e9
    let worst = diode_{$step}
    if diode_ns > worst
      let const.diode_{$step} = diode_ns
    end
    if diode_ns > run_diode
      let run_diode = diode_ns
    end
    foreach pad pa pb lx ly
      let above = v($pad) - v(VSTO)
      meas tran low min v($pad) from=$&t_from to=$&t_to
      meas tran high max above from=$&t_from to=$&t_to
      if low < run_low
        let run_low = low
      end
      if high > run_over
        let run_over = high
      end
      let worst = low_{$step}_{$pad}
      if low < worst
        let const.low_{$step}_{$pad} = low
      end
      let worst = over_{$step}_{$pad}
      if high > worst
        let const.over_{$step}_{$pad} = high
      end
    end
    let run_diode_{$step} = diode_ns
    let ly_low_{$step} = low
    let ly_over_{$step} = high
  end
  echo "run_{$run}_pad_low_v = $&run_low"
  echo "run_{$run}_pad_over_v = $&run_over"
  echo "run_{$run}_diode_ns = $&run_diode"

  * ZERO CROSSING AND DRAIN FIGURES
  strcmp is_stop $stop zero
  if $is_stop = 0
    meas tran t_zero_run when i(vlmeter)=0 fall=1 from=$&t_deliver
    meas tran t_pos_run when i(vlmeter)=1.4m fall=1 from=$&t_deliver
    meas tran t_neg_run when i(vlmeter)=-1.4m fall=1 from=$&t_deliver
    let const.t_zero = t_zero_run
    let const.t_pos = t_pos_run
    let const.t_neg = t_neg_run
    meas tran i_peak max i(vlmeter) from=0 to=$&t_deliver
    let const.i_peak = i_peak
    let cp = v(PA) - v(PB)
    if chain = 2
      let cp = v(PB) - v(PA)
    end
    meas tran residual find cp when v(xdut.nx_g)=0.6 rise=1 from=$&t_make
    let residual_mv = 1000*residual
    let i_peak_ma = 1000*i_peak
    let ly_over_mv = 1000*ly_over_{$side}_into_deliver
    set suffix = q$&quarter
    if chain = 2
      set suffix = n
    end
    echo "residual_cp_mv_$suffix = $&residual_mv"
    echo "i_peak_ma_$suffix = $&i_peak_ma"
    echo "ly_over_vsto_mv_$suffix = $&ly_over_mv"
  end

  * GAP INTO DELIVERY
  strcmp is_zero $stop zero
  strcmp is_deliver $stop deliver
  if ($is_zero = 0) | ($is_deliver = 0)
    set y_gate = xdut.sby_g
    if chain = 2
      set y_gate = xdut.say_g
    end
    meas tran t_y_off when v($y_gate)=0.6 fall=1 from=$&t_deliver
    meas tran t_ny_off when v(xdut.ny_g)=0.6 fall=1 from=$&t_deliver
    meas tran t_pbat_on when pbat_vgs=0.6 rise=1 from=$&t_deliver
    meas tran i_gap find i(vlmeter) when v($y_gate)=0.6 fall=1 from=$&t_deliver
    let t_released = t_y_off
    if t_ny_off > t_y_off
      let t_released = t_ny_off
    end
    let gap_ns = (t_pbat_on - t_released)*1e9
    let i_gap_ma = 1000*i_gap
    let t_late = t_deliver + 60n
    let ly_above = v(LY) - v(VSTO)
    meas tran ly_gap max ly_above from=$&t_deliver to=$&t_late
    set level = mid
    if ma = 5
      set level = low
    end
    if ma = 40
      set level = high
    end
    echo "gap_deliver_{$side}_{$level}_ma = $&i_gap_ma"
    echo "gap_deliver_{$side}_{$level}_ns = $&gap_ns"
    echo "gap_deliver_{$side}_{$level}_ly_over_v = $&ly_gap"
    if ($is_zero = 0) & (chain = 1)
      let gap_ns = (t_pbat_on - t_y_off)*1e9
      echo "gap_ns_into_deliver_q$&quarter = $&gap_ns"
      let diode_ns = run_diode_p_into_deliver
      echo "diode_ns_into_deliver_q$&quarter = $&diode_ns"
    end
  end

  * TRIP
  strcmp is_open $stop open
  strcmp is_dump $stop dump
  if ($is_open = 0) | ($is_dump = 0)
    meas tran t_pbat_off when pbat_vgs=0.5 fall=1 from=$&t_trip
    meas tran i_trip find i(vlmeter) when pbat_vgs=0.5 fall=1 from=$&t_trip
    let i_trip_ma = 1000*i_trip
    let ly_over_v = ly_over_{$trip_step}
    let ly_low_v = ly_low_{$trip_step}
    echo "trip_{$run}_ma = $&i_trip_ma"
    echo "trip_{$run}_ly_over_v = $&ly_over_v"
    echo "trip_{$run}_ly_low_v = $&ly_low_v"
  end
  if $is_lead = 0
    let const.trip_delay = t_pbat_off - t_trip
    let delay_ns = 1e9*trip_delay
    let i_open_pct = 100*i_trip/i_peak
    let t_from = t_make - 10n
    let power = v(VSTO)*i(vsto_pin)
    meas tran energy integ power from=$&t_from
    let deliver_nj = energy*1e9
    let vctl_power = v(VCTL)*i(vctl_meter)
    meas tran drive_energy integ vctl_power from=0
    let drive_nj = drive_energy*1e9
    set suffix = q$&quarter
    if chain = 2
      set suffix = n
    end
    echo "trip_delay_ns_$suffix = $&delay_ns"
    echo "i_open_pct_$suffix = $&i_open_pct"
    echo "deliver_nj_$suffix = $&deliver_nj"
    echo "drive_nj_$suffix = $&drive_nj"
  end

  * GAP INTO DUMP
  strcmp is_invest $stop invest
  if ($is_invest = 0) | ($is_dump = 0)
    meas tran t_pinv_off when pinv_vgs=0.6 fall=1 from=$&t_dump_make
    meas tran t_say_on when v(xdut.say_g)=0.6 rise=1 from=$&t_invest_make
    meas tran t_ny_on when v(xdut.ny_g)=0.6 rise=1 from=$&t_invest_make
    meas tran i_gap find i(vlmeter) when pinv_vgs=0.6 fall=1 from=$&t_dump_make
    let t_caught = t_say_on
    if t_ny_on < t_say_on
      let t_caught = t_ny_on
    end
    let gap_ns = (t_caught - t_pinv_off)*1e9
    let i_gap_ma = 1000*i_gap
    let t_late = t_dump_make + 60n
    meas tran ly_gap min v(LY) from=$&t_dump_make to=$&t_late
    set level = mid
    if ma = 5
      set level = low
    end
    if ma = 40
      set level = high
    end
    echo "gap_dump_{$level}_clocks = $&invest"
    echo "gap_dump_{$level}_ma = $&i_gap_ma"
    echo "gap_dump_{$level}_ns = $&gap_ns"
    echo "gap_dump_{$level}_ly_low_v = $&ly_gap"
  end

  * DUMP END
  if $is_dump = 0
    let sbx_n = v(xdut.sbx_gn) - v(LX)
    let sbx_p = v(PB) - v(xdut.sbx_gp)
    let sbx_drive = (sbx_n gt sbx_p)*sbx_n + (sbx_n le sbx_p)*sbx_p
    meas tran i_dump find i(vlmeter) when sbx_drive=0.6 fall=1 from=$&t_dump_break
    meas tran t_nx_on when v(xdut.nx_g)=0.6 rise=1 from=$&t_dump_end
    meas tran lx_low min v(LX) from=$&t_dump_break to=$&t_nx_on
    let lx_above = v(LX) - v(VSTO)
    meas tran lx_over max lx_above from=$&t_dump_break to=$&t_nx_on
    meas tran pb_dump find v(PB) at=$&t_dump_end
    let i_dump_ma = 1000*i_dump
    echo "dump_end_ma = $&i_dump_ma"
    echo "dump_end_lx_low_v = $&lx_low"
    echo "dump_end_lx_over_v = $&lx_over"
    echo "dump_end_pb_v = $&pb_dump"
  end
end

* PADS
let pad_low = 100
let pad_over = -100
let diode_worst = 0
foreach step $steps_all
  foreach pad pa pb lx ly
    let low = low_{$step}_{$pad}
    let over = over_{$step}_{$pad}
    echo "pad_low_v_{$step}_{$pad} = $&low"
    echo "pad_over_v_{$step}_{$pad} = $&over"
    if low < pad_low
      let pad_low = low
    end
    if over > pad_over
      let pad_over = over
    end
  end
  let diode_ns = diode_{$step}
  echo "diode_ns_{$step} = $&diode_ns"
  if diode_ns > diode_worst
    let diode_worst = diode_ns
  end
end
echo "pad_low_v = $&pad_low"
echo "pad_over_v = $&pad_over"
echo "diode_ns = $&diode_worst"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
