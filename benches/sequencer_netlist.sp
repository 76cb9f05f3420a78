Sequencer netlist through reset, one peak and one positive drain
* outputs carry 10 fF each, an estimate of a level_up input with its wire

.param tclk = 62.5n

* SUPPLIES
* The clock gate has its own supply, so i(vdd) is the sequencer alone.
Vdd vdd_core 0 {vdd_core}
Vdd_clk vdd_clk 0 {vdd_core}

* GATED CLOCK
* The free-running source is gated by a kit clock-gate cell, as the chip will.
Vclk clk_src 0 PULSE(0 {vdd_core} 0 2n 2n {tclk / 2 - 2n} {tclk})
Rclk clk_src clk_free 1k
Xgate clk_gated clk_free clk_req vdd_clk 0 sg13g2_lgcp_1
Xbuf clk clk_gated vdd_clk 0 sg13g2_buf_8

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
Cclk_req clk_req 0 20f
Cfull full 0 10f

.option method=gear reltol=1e-4
.save v(vdd_core) v(sax) v(sbx) v(say) v(sby) v(nx) v(ny) v(pbat) v(pinv) v(chg_en) v(zcs_az)
+ v(det_run) v(clk_req) i(vdd)

.control
tran 1n 5.4u
let half = v(vdd_core)[0] / 2
meas tran t_sax trig at=0 targ v(sax) val=$&half rise=1
meas tran t_nx trig at=0 targ v(nx) val=$&half rise=1 td=1.5u
meas tran pbat_width trig v(pbat) val=$&half rise=1 targ v(pbat) val=$&half fall=1
meas tran chg_width trig v(chg_en) val=$&half rise=1 targ v(chg_en) val=$&half fall=1
meas tran az_width trig v(zcs_az) val=$&half rise=1 targ v(zcs_az) val=$&half fall=1
meas tran idle_before avg i(vdd) from=0.8u to=0.93u
meas tran idle_after avg i(vdd) from=5.2u to=5.4u
meas tran end_sax find v(sax) at=5.35u
meas tran end_sbx find v(sbx) at=5.35u
meas tran end_say find v(say) at=5.35u
meas tran end_sby find v(sby) at=5.35u
meas tran end_nx find v(nx) at=5.35u
meas tran end_ny find v(ny) at=5.35u
meas tran end_pbat find v(pbat) at=5.35u
meas tran end_req find v(clk_req) at=5.35u
meas tran end_run find v(det_run) at=5.35u
let drain_clocks = (t_nx - t_sax) / 62.5e-9
let chg_clocks = chg_width / 62.5e-9
let az_clocks = az_width / 62.5e-9
let pbat_ns = 1e9 * pbat_width
let highs = (end_say > half) + (end_ny > half) + (end_nx > half) + (end_run > half)
let lows = (end_sax < half) + (end_sbx < half) + (end_sby < half) + (end_pbat < half) + (end_req < half)
let hold_n_reached = (highs == 4) * (lows == 5)
let idle_vdd_na = -1e9 * (idle_before + idle_after) / 2
echo "drain_clocks = $&drain_clocks"
echo "chg_clocks = $&chg_clocks"
echo "az_clocks = $&az_clocks"
echo "pbat_ns = $&pbat_ns"
echo "hold_n_reached = $&hold_n_reached"
echo "idle_vdd_na = $&idle_vdd_na"
rusage totcputime
.endc
.end
