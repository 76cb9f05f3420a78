clock_stop: the chip's clock stops during INVEST
.param src_delay=0.3m src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp

* The clock request is cut once the investment current passes 5 mA, and stays cut.
btrigger 0 trig i = (-i(vlmeter) > 5m || v(trig) > 0.5) && v(trig) < 1 ? 1m : 0
ctrigger trig 0 1p
sclockstop clk_req_sense 0 trig 0 clock_cut
.model clock_cut sw(vt=0.5 vh=0.1 ron=1 roff=1g)

.control
save v(PA) v(PB) v(LX) v(LY) v(VSTO) v(trig) i(vlmeter) v(FAULT)
alter vinvsel dc = $&vcore
tran 20n 2.2m 0 2u uic
meas tran ttrig when v(trig)=0.5 rise=1
let tend = ttrig + 100u
let il = abs(i(vlmeter))
meas tran ilmax max il from=$&ttrig to=$&tend
meas tran faultv find v(FAULT) at=$&tend
let inductor_max_ma = ilmax*1e3
let fault_raised = faultv gt vcore/2
let low_worst = 10
let over_worst = -10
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
let pad_low_v = low_worst
let pad_over_v = over_worst
echo "inductor_max_ma = $&inductor_max_ma"
echo "fault_raised = $&fault_raised"
echo "pad_low_v = $&pad_low_v"
echo "pad_over_v = $&pad_over_v"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
