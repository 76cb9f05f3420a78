harvest period: the whole macro over one period from its first positive-peak drain
.param src_delay=0.3m src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp
.csparam stepcap={step_cap}
.csparam invest_code={invest_on}

.control
save v(sto) v(VSTO) v(VCTL) v(VDD) i(vddmeter) i(vlmeter) v(PA) v(PB) v(LX) v(LY) v(CLK) v(CLK_REQ)
+ v(xdut.pbat_g) @ipz[current]
if invest_code > 0
  alter vinvsel dc = $&vcore
end

* RUN TO THE END OF THE WINDOW
* The window opens 20 us ahead of the first positive-peak drain and lasts one
* source period, and the run stops there.
stop when i(vlmeter) > 1m
tran 20n 6m 0 $&stepcap uic
let tdrain = time[length(time) - 1]
let tstart = tdrain - 20u
let tstop = tstart + 3.5m
let tlast = tstop + 1u
delete all
stop when time > $&tlast
resume
let window_reached = time[length(time) - 1] ge tstop

* ENERGY
* Storage and control currents are read across the 1 mohm ammeters.
let psto = v(VSTO)*(v(VSTO) - v(sto))*1e3
let pctl = v(VCTL)*(v(sto) - v(VCTL))*1e3 + v(VDD)*i(vddmeter)
let psrc = (v(PA) - v(PB))*@ipz[current]
meas tran esto integ psto from=$&tstart to=$&tstop
meas tran ectl integ pctl from=$&tstart to=$&tstop
meas tran esrc integ psrc from=$&tstart to=$&tstop
let esto_nj = esto*1e9
let ectl_nj = ectl*1e9
let esrc_nj = esrc*1e9
let window_us = (tstop - tstart)*1e6

* CLOCKS IN THE WINDOW
let half = vcore/2
let points = length(time)
let high = v(CLK) gt half
let inside = (time gt tstart) and (time le tstop)
let rising = (high[1,points - 1] gt high[0,points - 2]) and inside[1,points - 1]
let clocks = floor(mean(rising)*(points - 1) + 0.5)

* PADS AGAINST THE RAILS
let pad_low_v = 10
let pad_over_v = -10
foreach pad PA PB LX LY
  let low = v($pad)
  let over = v($pad) - v(VSTO)
  meas tran padmin min low from=$&tstart to=$&tstop
  meas tran padmax max over from=$&tstart to=$&tstop
  if padmin < pad_low_v
    let pad_low_v = padmin
  end
  if padmax > pad_over_v
    let pad_over_v = padmax
  end
end

* BATTERY SWITCH OPENINGS
* Counts are rounded, because a mean times the point count can fall just short of
* a whole number and end the loop one opening early.
* Each opening is held against the largest inductor current in the 5 us before it,
* which is that delivery's drain peak. The current is read at the crossing itself,
* because a time passed through a variable comes back on a 10 ns grain.
meas tran vsettled find v(VCTL) at=$&tstart
let vgate = vsettled/2
let shut = v(xdut.pbat_g) gt vgate
let openings = floor(mean((shut[1,points - 1] gt shut[0,points - 2]) and inside[1,points - 1])*(points - 1) + 0.5)
let zcs_worst_pct = 0
let k = 1
while k le openings
  meas tran topen when v(xdut.pbat_g)=$&vgate rise=$&k td=$&tstart
  let tlook = topen - 5u
  meas tran iopen find i(vlmeter) when v(xdut.pbat_g)=$&vgate rise=$&k td=$&tstart
  meas tran ipeak max i(vlmeter) from=$&tlook to=$&topen
  let share = 100*abs(iopen)/ipeak
  echo "opening $&k at $&topen s: $&iopen A of $&ipeak A"
  if share > zcs_worst_pct
    let zcs_worst_pct = share
  end
  let k = k + 1
end

* PRECHARGE AND NEGATIVE PEAK
* The clock stops once the detector is released in HOLD_N, after the dump.
let vnegative = v(PB) - v(PA)
meas tran tquiet when v(CLK_REQ)=$&half fall=1 td=$&tdrain
meas tran precharge_v find vnegative at=$&tquiet
meas tran pb_peak_v max vnegative from=$&tquiet to=$&tstop

* IDLE CURRENT IN HOLD_N
let tidle = tquiet + 200u
let tidle_end = tquiet + 700u
let ictl = (v(sto) - v(VCTL))*1e3
meas tran ictl_idle avg ictl from=$&tidle to=$&tidle_end
let idle_ctl_na = ictl_idle*1e9

echo "window_reached = $&window_reached"
echo "esto_nj = $&esto_nj"
echo "ectl_nj = $&ectl_nj"
echo "esrc_nj = $&esrc_nj"
echo "window_us = $&window_us"
echo "clocks = $&clocks"
echo "openings = $&openings"
echo "zcs_worst_pct = $&zcs_worst_pct"
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"
echo "precharge_v = $&precharge_v"
echo "pb_peak_v = $&pb_peak_v"
echo "idle_ctl_na = $&idle_ctl_na"
rusage totcputime
.endc
.end
