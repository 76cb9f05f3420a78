Sequencer netlist and its Icarus view through reset, one peak and one positive drain
.include benches/sequencer_icarus.sp
* outputs carry 10 fF each, an estimate of a level_up input with its wire

* SUPPLIES
vcore vdd_core 0 {vdd_core}
vseq vdd_seq 0 {vdd_core}
.csparam vcore={vdd_core}

* CLOCK
* Two plain pulse trains with set counts stand in for the gated clock, because
* an XSPICE clock stopped transistor runs at its control node. Rising edges
* cross half the supply at (k + 1/2) x 62.5 ns, so the middle of every period
* lies on the 62.5 ns output grid. The first train is the reset count. The
* second runs from the peak to the detector release in HOLD_N, where the
* sequencer drops its clock request.
vclock_reset clock_reset 0 pulse(0 {vdd_core} 342.75n 2n 2n 29.25n 62.5n 5)
vclock_run clock_src clock_reset pulse(0 {vdd_core} 1030.25n 2n 2n 29.25n 62.5n 33)
rclock clock_src clk 200

* CONTROL INPUTS
* Inputs move with the clock stopped or in the middle of a clock period.
vsafe safe_src 0 pwl(0 {vdd_core} 300n {vdd_core} 302n 0)
vpeak peak_src 0 pwl(0 0 1000n 0 1002n {vdd_core} 2187.5n {vdd_core} 2189.5n 0)
vdone done_src 0 pwl(0 0 2687.5n 0 2689.5n {vdd_core} 2875n {vdd_core} 2877n 0)
rsafe safe_src safe 1k
rpeak peak_src peak 1k
rdone done_src zcs_done 1k
rfalling falling 0 1k
rfull full_in 0 1k

* INVEST 0 AND QUARTER 6
* A drain of 6 clocks in place of 37 saves about 19 minutes of CPU.
rinvest0 invest0 0 1k
rinvest1 invest1 0 1k
rinvest2 invest2 0 1k
rinvest3 invest3 0 1k
rquarter0 quarter0 0 1k
rquarter1 quarter1 vdd_core 1k
rquarter2 quarter2 vdd_core 1k
rquarter3 quarter3 0 1k
rquarter4 quarter4 0 1k
rquarter5 quarter5 0 1k

* SEQUENCER VIEWS
xseq vdd_seq 0 clk safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full sequencer
xseq_icarus vdd_core 0 clk safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax_icarus sbx_icarus say_icarus sby_icarus nx_icarus ny_icarus pbat_icarus pinv_icarus
+ det_run_icarus zcs_az_icarus zcs_en_icarus chg_en_icarus clk_req_icarus full_icarus sequencer_icarus

* LOADS
csax sax 0 10f
csbx sbx 0 10f
csay say 0 10f
csby sby 0 10f
cnx nx 0 10f
cny ny 0 10f
cpbat pbat 0 10f
cpinv pinv 0 10f
cdet_run det_run 0 10f
czcs_az zcs_az 0 10f
czcs_en zcs_en 0 10f
cchg_en chg_en 0 10f
cclk_req clk_req 0 10f
cfull full 0 10f
csax_icarus sax_icarus 0 10f
csbx_icarus sbx_icarus 0 10f
csay_icarus say_icarus 0 10f
csby_icarus sby_icarus 0 10f
cnx_icarus nx_icarus 0 10f
cny_icarus ny_icarus 0 10f
cpbat_icarus pbat_icarus 0 10f
cpinv_icarus pinv_icarus 0 10f
cdet_run_icarus det_run_icarus 0 10f
czcs_az_icarus zcs_az_icarus 0 10f
czcs_en_icarus zcs_en_icarus 0 10f
cchg_en_icarus chg_en_icarus 0 10f
cclk_req_icarus clk_req_icarus 0 10f
cfull_icarus full_icarus 0 10f

* The macro's tolerances are kept because every looser set tried stopped on a
* small timestep at a clock edge, and default ones let the flops miss clocks.
* The step is capped at 10 ns, because with 20 ns the ss_cold run stopped at the
* second clock edge.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=3e-16 rshunt=1e12 itl4=100

.control
* The d_cosim device would cut trtol to 1 for the whole run.
set xtrtol=7
save v(clk) v(sax) v(sbx) v(say) v(sby) v(nx) v(ny) v(pbat) v(pinv) v(det_run) v(zcs_az)
+ v(zcs_en) v(chg_en) v(clk_req) v(full) v(sax_icarus) v(sbx_icarus) v(say_icarus)
+ v(sby_icarus) v(nx_icarus) v(ny_icarus) v(pbat_icarus) v(pinv_icarus) v(det_run_icarus)
+ v(zcs_az_icarus) v(zcs_en_icarus) v(chg_en_icarus) v(clk_req_icarus) v(full_icarus)
tran 62.5n 3.4u 0 10n
let half = vcore/2

* PHASE LENGTHS
meas tran req_reset max v(clk_req) from=10n to=295n
meas tran t_sax when v(sax)=$&half rise=1
meas tran t_nx when v(nx)=$&half rise=1 td=2.2u
meas tran pbat_width trig v(pbat) val=$&half rise=1 targ v(pbat) val=$&half fall=1
meas tran chg_width trig v(chg_en) val=$&half rise=1 targ v(chg_en) val=$&half fall=1
meas tran az_width trig v(zcs_az) val=$&half rise=1 targ v(zcs_az) val=$&half fall=1
let drain_clocks = (t_nx - t_sax) / 62.5e-9
let chg_clocks = chg_width / 62.5e-9
let az_clocks = az_width / 62.5e-9
let pbat_ns = 1e9 * pbat_width
let req_in_reset = req_reset gt half

* HOLD_N WITH THE DETECTOR RELEASED
* In HOLD_N, SAY and NY ground PA through LY, and NX grounds LX.
let end = length(time) - 1
let hold_n_reached = (v(say)[end] gt half) and (v(ny)[end] gt half) and (v(nx)[end] gt half)
+ and (v(sax)[end] lt half) and (v(sbx)[end] lt half) and (v(sby)[end] lt half)
+ and (v(det_run)[end] gt half) and (v(clk_req)[end] lt half)

* CLOCK COUNT
let high = v(clk) gt half
let points = length(high)
let rising = high[1,points - 1] gt high[0,points - 2]
let clocks = mean(rising) * (points - 1)

echo "drain_clocks = $&drain_clocks"
echo "chg_clocks = $&chg_clocks"
echo "az_clocks = $&az_clocks"
echo "pbat_ns = $&pbat_ns"
echo "req_in_reset = $&req_in_reset"
echo "hold_n_reached = $&hold_n_reached"
echo "clocks = $&clocks"

* VIEW COMPARISON
* Every output of the two views is taken in the middle of every clock period,
* clock stopped or running, from the first period on. A level within 30% of
* the supply from the midpoint (an unknown Icarus output) counts as a mismatch.
linearize v(sax) v(sbx) v(say) v(sby) v(nx) v(ny) v(pbat) v(pinv) v(det_run) v(zcs_az)
+ v(zcs_en) v(chg_en) v(clk_req) v(full) v(sax_icarus) v(sbx_icarus) v(say_icarus)
+ v(sby_icarus) v(nx_icarus) v(ny_icarus) v(pbat_icarus) v(pinv_icarus) v(det_run_icarus)
+ v(zcs_az_icarus) v(zcs_en_icarus) v(chg_en_icarus) v(clk_req_icarus) v(full_icarus)
let half = vcore/2
let icarus_mismatches = 0
let samples = 0
foreach name sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en clk_req full
  let netlist_level = v($name)
  let icarus_level = v({$name}_icarus)
  let last = length(netlist_level) - 1
  let differ = ((netlist_level gt half) ne (icarus_level gt half))
  + or (abs(netlist_level - half) lt 0.3 * vcore) or (abs(icarus_level - half) lt 0.3 * vcore)
  let count = mean(differ[1,last]) * last
  let icarus_mismatches = icarus_mismatches + count
  let samples = samples + last
  if count > 0
    echo "mismatches on $name: $&count"
  end
end
echo "compared $&samples output samples"

echo "icarus_mismatches = $&icarus_mismatches"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
