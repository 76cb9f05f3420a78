Sequencer netlist through reset, one peak and one positive drain
* outputs carry 10 fF each, an estimate of a level_up input with its wire

* SUPPLIES
Vdd vdd_core 0 {vdd_core}

* GATED CLOCK
* the same clock as the macro's fixture
.include benches/clock.sp

* CONTROL INPUTS
Ven en_src 0 PWL(0 0 100n 0 102n {vdd_core})
Vsafe safe_src 0 PWL(0 {vdd_core} 300n {vdd_core} 302n 0)
Vpeak peak_src 0 PWL(0 0 0.95u 0 0.952u {vdd_core} 2.3u {vdd_core} 2.302u 0)
Vfalling falling_src 0 0
Vdone done_src 0 PWL(0 0 4.6u 0 4.602u {vdd_core} 5.0u {vdd_core} 5.002u 0)
Vfull full_src 0 0
Ren en_src en 1k
Rsafe safe_src safe 1k
Rpeak peak_src peak 1k
Rfalling falling_src falling 1k
Rdone done_src zcs_done 1k
Rfull full_src full_in 1k

* INVEST 0 AND QUARTER 37
Rinvest0 invest0 0 1k
Rinvest1 invest1 0 1k
Rinvest2 invest2 0 1k
Rinvest3 invest3 0 1k
Rquarter0 quarter0 vdd_core 1k
Rquarter1 quarter1 0 1k
Rquarter2 quarter2 vdd_core 1k
Rquarter3 quarter3 0 1k
Rquarter4 quarter4 0 1k
Rquarter5 quarter5 vdd_core 1k

Xseq vdd_core 0 clk en safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full sequencer

* LOADS
Csax sax 0 10f
Csbx sbx 0 10f
Csay say 0 10f
Csby sby 0 10f
Cnx nx 0 10f
Cny ny 0 10f
Cpbat pbat 0 10f
Cpinv pinv 0 10f
Cdet_run det_run 0 10f
Czcs_az zcs_az 0 10f
Czcs_en zcs_en 0 10f
Cchg_en chg_en 0 10f
Cfull full 0 10f

* The macro benches run with these options, so the cost per clock carries over.
.option method=gear reltol=1e-4
.save v(vdd_core) v(clk) v(sax) v(sbx) v(say) v(sby) v(nx) v(ny) v(pbat) v(pinv) v(chg_en)
+ v(zcs_az) v(det_run) v(clk_req) i(vdd)

.control
tran 20n 5.4u 0 1u
let half = v(vdd_core)[0] / 2
meas tran req_reset max v(clk_req) from=10n to=295n
meas tran t_sax trig at=0 targ v(sax) val=$&half rise=1
meas tran t_nx trig at=0 targ v(nx) val=$&half rise=1 td=1.5u
meas tran pbat_width trig v(pbat) val=$&half rise=1 targ v(pbat) val=$&half fall=1
meas tran chg_width trig v(chg_en) val=$&half rise=1 targ v(chg_en) val=$&half fall=1
meas tran az_width trig v(zcs_az) val=$&half rise=1 targ v(zcs_az) val=$&half fall=1
meas tran idle_before find i(vdd) at=0.9u
meas tran idle_after find i(vdd) at=5.35u
meas tran end_sax find v(sax) at=5.35u
meas tran end_sbx find v(sbx) at=5.35u
meas tran end_say find v(say) at=5.35u
meas tran end_sby find v(sby) at=5.35u
meas tran end_nx find v(nx) at=5.35u
meas tran end_ny find v(ny) at=5.35u
meas tran end_pbat find v(pbat) at=5.35u
meas tran end_req find v(clk_req) at=5.35u
meas tran end_run find v(det_run) at=5.35u
let high = v(clk) gt half
let points = length(high)
let rising = high[1,points - 1] gt high[0,points - 2]
let clocks = mean(rising) * (points - 1)
let drain_clocks = (t_nx - t_sax) / 62.5e-9
let chg_clocks = chg_width / 62.5e-9
let az_clocks = az_width / 62.5e-9
let pbat_ns = 1e9 * pbat_width
let req_in_reset = req_reset gt half
let highs = (end_say gt half) + (end_ny gt half) + (end_nx gt half) + (end_run gt half)
let lows = (end_sax lt half) + (end_sbx lt half) + (end_sby lt half) + (end_pbat lt half) + (end_req lt half)
let hold_n_reached = (highs eq 4) and (lows eq 5)
let idle_vdd_na = -1e9 * (idle_before + idle_after) / 2
echo "drain_clocks = $&drain_clocks"
echo "chg_clocks = $&chg_clocks"
echo "az_clocks = $&az_clocks"
echo "pbat_ns = $&pbat_ns"
echo "req_in_reset = $&req_in_reset"
echo "hold_n_reached = $&hold_n_reached"
echo "idle_vdd_na = $&idle_vdd_na"
echo "clocks = $&clocks"
rusage totcputime
.endc
.end
