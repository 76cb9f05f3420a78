sequencer on transistors: energy a clock while counting, and static current with the clock stopped
.include build/sequencer.spice
* outputs carry 10 fF each, an estimate of a level_up input with its wire

* SUPPLY
vsupply vdd_core 0 {vdd_core}
.csparam vcore={vdd_core}

* CLOCK
* A plain pulse source with a set count of clocks, because an XSPICE clock
* would cut trtol for the whole run. It reaches CLK through one kit clock
* buffer, the last stage of a clock tree, whose energy is counted with the
* sequencer's. Driven straight through 200 ohm, CLK stopped the run on a small
* timestep at a clock edge at ss_cold.
vclock clock_src 0 pulse(0 {vdd_core} 0.6u 2n 2n 29.25n 62.5n 4)
rclock clock_src clock_in 200
xclock CLK clock_in vdd_core 0 sg13g2_buf_4

* CONTROL INPUTS
* Reset is released at 100 ns and the clock starts at 0.6 us. Its four clocks
* count the reset count down from 5 to 1, which moves the counter as the timed
* phases of a transfer do.
vsafe safe_src 0 pwl(0 {vdd_core} 100n {vdd_core} 102n 0)
rsafe safe_src safe 1k
rpeak peak 0 1k
rfalling falling 0 1k
rdone zcs_done 0 1k
rfull full_in 0 1k

* INVEST 12 AND QUARTER 38
rinvest0 invest0 0 1k
rinvest1 invest1 0 1k
rinvest2 invest2 vdd_core 1k
rinvest3 invest3 vdd_core 1k
rquarter0 quarter0 0 1k
rquarter1 quarter1 vdd_core 1k
rquarter2 quarter2 vdd_core 1k
rquarter3 quarter3 0 1k
rquarter4 quarter4 0 1k
rquarter5 quarter5 vdd_core 1k

xseq vdd_core 0 CLK safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax sbx say sby nx ny pbat pinv det_run zcs_az zcs_en chg_en CLK_REQ full sequencer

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
cfull full 0 10f

* The kit's flops stopped on a small timestep at clock edges with the macro's
* gmin of 1e-11, and ran with ngspice's default.
.option gmin=1e-12

.control
save v(CLK) i(vsupply)
tran 20n 0.9u 0 0.5u
let pcore = -vcore*i(vsupply)

* CLOCKED ENERGY
* the four clocks of the reset count, from half a period before the first edge
let tstart = 0.6u - 31.25n
let tend = tstart + 4*62.5n
meas tran ecounting integ pcore from=$&tstart to=$&tend

* STATIC CURRENT
* after reset, just before the first clock
meas tran istatic find i(vsupply) at=0.5u
let clock_pj = 1e12*ecounting/4
let static_na = -1e9*istatic
echo "clock_pj = $&clock_pj"
echo "static_na = $&static_na"
rusage totcputime
.endc
.end
