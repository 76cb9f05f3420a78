harvest: one period of the whole macro with investment off and at code 12
.param src_delay=0.3m src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp

.control
save i(vlmeter) i(vstometer) i(vctlmeter) i(vddmeter) v(VSTO) v(VCTL) v(VDD) v(PA) v(PB)
+ v(LX) v(LY) v(xdut.pbat_g) @ipz[current]
let low_worst = 10
let over_worst = -10

* INVEST 0, THEN 12
foreach code 0 12
  if $code = 12
    alter vinvsel dc = $&vcore
  end
  tran 20n 5.8m 0 5u uic

  * window starts just ahead of the first positive-peak drain
  meas tran tdrain when i(vlmeter)=1m rise=1
  let tstart = tdrain - 20u
  let tstop = tstart + 3.5m
  let psto = -v(VSTO)*i(vstometer)
  let pctl = v(VCTL)*i(vctlmeter) + v(VDD)*i(vddmeter)
  let psrc = (v(PA) - v(PB))*@ipz[current]
  meas tran esto integ psto from=$&tstart to=$&tstop
  meas tran ectl integ pctl from=$&tstart to=$&tstop
  meas tran esrc integ psrc from=$&tstart to=$&tstop
  let net_nj = (esto - ectl)*1e9

  * pads against the rails; LY is left out because the gaps are made on its side
  foreach pad PA PB LX
    let low = v($pad)
    let over = v($pad) - v(VSTO)
    meas tran padmin min low from=$&tstart to=$&tstop
    meas tran padmax max over from=$&tstart to=$&tstop
    if padmin < low_worst
      let low_worst = padmin
    end
    if padmax > over_worst
      let over_worst = padmax
    end
  end

  * every opening of the battery switch in the window
  let worst = 0
  let vhalf = v(VCTL)[0]/2
  foreach k 1 2
    meas tran topen when v(xdut.pbat_g)=$&vhalf rise=$k from=$&tstart to=$&tstop
    let tlook = topen - 5u
    meas tran iopen find i(vlmeter) at=$&topen
    meas tran ipeak max i(vlmeter) from=$&tlook to=$&topen
    let share = 100*abs(iopen)/ipeak
    if share > worst
      let worst = share
    end
  end

  if $code = 0
    let net_plain_nj = net_nj
    let residual_plain = worst
  else
    let net_invest_nj = net_nj
    let residual_invest = worst
    let efficiency_pct = 100*(esto - ectl)/esrc
    let controller_power_uw = ectl/3.5m*1e6
    let thold = tdrain + 0.5m
    let thold_end = tdrain + 1.0m
    meas tran isto_idle avg i(vstometer) from=$&thold to=$&thold_end
    meas tran ictl_idle avg i(vctlmeter) from=$&thold to=$&thold_end
    let idle_sto_na = isto_idle*1e9
    let idle_ctl_na = ictl_idle*1e9
    let tpre = tdrain + 20u
    let tneg = tdrain + 2.5m
    let vnegative = v(PB) - v(PA)
    meas tran vpre find vnegative at=$&tpre
    meas tran vpbpk max vnegative from=$&tpre to=$&tneg
    let precharge_v = vpre
    let pb_peak_v = vpbpk
  end
end

let invest_gain = net_invest_nj/net_plain_nj
let zcs_residual_pct = residual_plain
if residual_invest > residual_plain
  let zcs_residual_pct = residual_invest
end
echo "net_invest_nj = $&net_invest_nj"
echo "net_plain_nj = $&net_plain_nj"
echo "invest_gain = $&invest_gain"
echo "efficiency_pct = $&efficiency_pct"
echo "controller_power_uw = $&controller_power_uw"
echo "zcs_residual_pct = $&zcs_residual_pct"
echo "idle_sto_na = $&idle_sto_na"
echo "idle_ctl_na = $&idle_ctl_na"
echo "precharge_v = $&precharge_v"
echo "pb_peak_v = $&pb_peak_v"
let pad_low_v = low_worst
let pad_over_v = over_worst
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"
.endc
.end
