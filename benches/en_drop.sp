en_drop: EN falls at the end of INVEST and at the DRAIN_N current peak
.param src_delay=0.3m src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp

* EN is pulled low once the inductor current passes the trigger level, and stays low.
.param trigger_ma=-15
btrigger 0 trig i = ((trigger_ma < 0 ? -i(vlmeter) > -trigger_ma*1m : i(vlmeter) > trigger_ma*1m) || v(trig) > 0.5) && v(trig) < 1 ? 1m : 0
ctrigger trig 0 1p
sendrop EN 0 trig 0 enable_drop
.model enable_drop sw(vt=0.5 vh=0.1 ron=10 roff=1g)

.control
save v(PA) v(PB) v(LX) v(LY) v(VSTO) v(trig) i(vlmeter)
let low_worst = 10
let over_worst = -10

* END OF INVEST, THEN DRAIN_N PEAK
foreach level -15 25
  alterparam trigger_ma = $level
  reset
  alter vinvsel dc = $&vcore
  set stop = 2.6m
  if $level = 25
    set stop = 4.4m
  end
  tran 20n $stop 0 2u uic
  meas tran ttrig when v(trig)=0.5 rise=1
  let tend = ttrig + 50u
  foreach pad PA PB LX LY
    let low = v($pad)
    let over = v($pad) - v(VSTO)
    meas tran padmin min low from=$&ttrig to=$&tend
    meas tran padmax max over from=$&ttrig to=$&tend
    if padmin < low_worst
      let low_worst = padmin
    end
    if padmax > over_worst
      let over_worst = padmax
    end
  end
  echo "trigger $level mA at $&ttrig: lowest pad $&low_worst, highest above storage $&over_worst"
end

let pad_low_v = low_worst
let pad_over_v = over_worst
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
