Sequencer in XSPICE primitives and in Icarus, side by side from the same inputs
.include benches/sequencer_icarus.sp
.include build/sequencer_xspice.sp

* SUPPLY
vcore vdd_core 0 {vdd_core}

* CLOCK
* The Icarus view requests the clock, as the sequencer does in the macro.
vrequest clk_req_icarus CLK_REQ 0
.include benches/clock.sp

* RESET
* SAFE starts low and rises at 200 ns, so the reset falls after time zero.
* d_cosim starts its inputs at 0 without an event, and a reset from time zero
* never fires there.
vsafe safe_src 0 pwl(0 0 200n 0 202n {vdd_core} 400n {vdd_core} 402n 0)
rsafe safe_src safe 1k

* DETECTOR, SENSOR AND COMPARATOR
* A fire pulse sets the peak or falling flag while the detector runs, and the
* detector's stop clears it. ZCS_DONE rises 300 ns after PBAT closes and falls
* with ZCS_EN. FULL_IN follows CHG_EN 100 ns late while the storage is full.
vpeak_fire peak_fire 0 pwl(0 0
+ 8u 0 8.002u {vdd_core} 8.1u {vdd_core} 8.102u 0
+ 15u 0 15.002u {vdd_core} 15.1u {vdd_core} 15.102u 0
+ 24u 0 24.002u {vdd_core} 24.1u {vdd_core} 24.102u 0
+ 31u 0 31.002u {vdd_core} 31.1u {vdd_core} 31.102u 0
+ 40u 0 40.002u {vdd_core} 40.1u {vdd_core} 40.102u 0
+ 47u 0 47.002u {vdd_core} 47.1u {vdd_core} 47.102u 0)
vfalling_fire falling_fire 0 pwl(0 0
+ 2u 0 2.002u {vdd_core} 2.1u {vdd_core} 2.102u 0
+ 22u 0 22.002u {vdd_core} 22.1u {vdd_core} 22.102u 0
+ 45u 0 45.002u {vdd_core} 45.1u {vdd_core} 45.102u 0)
vstorage_full storage_full 0 pwl(0 0 39u 0 39.002u {vdd_core} 46u {vdd_core} 46.002u 0)

aenv_in [det_run_icarus pbat_icarus zcs_en_icarus chg_en_icarus peak_fire falling_fire
+ storage_full] [e_run e_pbat e_zcs_en e_chg_en e_peak_fire e_falling_fire e_full] env_in
aone e_one env_high
apeak e_one e_peak_fire null ~e_run e_peak null env_flag
afalling e_one e_falling_fire null ~e_run e_falling null env_flag
apbat_late e_pbat e_pbat_late env_sensor
adone e_one e_pbat_late null ~e_zcs_en e_done null env_flag
afull [e_chg_en e_full] e_full_in env_comparator
aenv_out [e_peak e_falling e_done e_full_in] [peak_drive falling_drive done_drive full_drive]
+ env_out
rpeak peak_drive peak 1k
rfalling falling_drive falling 1k
rdone done_drive zcs_done 1k
rfull full_drive full_in 1k
.model env_in adc_bridge(in_low={vdd_core/2} in_high={vdd_core/2} rise_delay=1p fall_delay=1p)
.model env_high d_pullup
.model env_flag d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0)
.model env_sensor d_buffer(rise_delay=300n fall_delay=1n)
.model env_comparator d_and(rise_delay=100n fall_delay=100n)
.model env_out dac_bridge(out_low=0 out_high={vdd_core} t_rise=2n t_fall=2n)

* INVESTMENT AND QUARTER CODES
* INVEST moves from 0 to 12 with the clock stopped in HOLD_N. QUARTER is 6.
vinvest invest_hi 0 pwl(0 0 21.5u 0 21.502u {vdd_core})
rinvest0 invest0 0 1k
rinvest1 invest1 0 1k
rinvest2 invest_hi invest2 1k
rinvest3 invest_hi invest3 1k
vquarter quarter_hi 0 {vdd_core}
rquarter0 quarter0 0 1k
rquarter1 quarter_hi quarter1 1k
rquarter2 quarter_hi quarter2 1k
rquarter3 quarter3 0 1k
rquarter4 quarter4 0 1k
rquarter5 quarter5 0 1k

* SEQUENCER VIEWS
xicarus vdd_core 0 clk safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax_icarus sbx_icarus say_icarus sby_icarus nx_icarus ny_icarus pbat_icarus pinv_icarus
+ det_run_icarus zcs_az_icarus zcs_en_icarus chg_en_icarus clk_req_icarus full_icarus sequencer_icarus
xxspice vdd_core 0 clk safe peak falling zcs_done full_in
+ invest0 invest1 invest2 invest3 quarter0 quarter1 quarter2 quarter3 quarter4 quarter5
+ sax_xspice sbx_xspice say_xspice sby_xspice nx_xspice ny_xspice pbat_xspice pinv_xspice
+ det_run_xspice zcs_az_xspice zcs_en_xspice chg_en_xspice clk_req_xspice full_xspice sequencer_xspice

* LOADS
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
cfull_icarus full_icarus 0 10f
csax_xspice sax_xspice 0 10f
csbx_xspice sbx_xspice 0 10f
csay_xspice say_xspice 0 10f
csby_xspice sby_xspice 0 10f
cnx_xspice nx_xspice 0 10f
cny_xspice ny_xspice 0 10f
cpbat_xspice pbat_xspice 0 10f
cpinv_xspice pinv_xspice 0 10f
cdet_run_xspice det_run_xspice 0 10f
czcs_az_xspice zcs_az_xspice 0 10f
czcs_en_xspice zcs_en_xspice 0 10f
cchg_en_xspice chg_en_xspice 0 10f
cclk_req_xspice clk_req_xspice 0 10f
cfull_xspice full_xspice 0 10f

* The views' kit buffers need none of the macro's tight tolerances.
.option method=gear

.control
* XSPICE devices would cut trtol to 1 for the whole run.
set xtrtol=7
save v(clk) v(safe) v(peak) v(falling) v(zcs_done) v(full_in) v(invest3)
+ v(sax_icarus) v(sbx_icarus) v(say_icarus) v(sby_icarus) v(nx_icarus) v(ny_icarus)
+ v(pbat_icarus) v(pinv_icarus) v(det_run_icarus) v(zcs_az_icarus) v(zcs_en_icarus)
+ v(chg_en_icarus) v(clk_req_icarus) v(full_icarus)
+ v(sax_xspice) v(sbx_xspice) v(say_xspice) v(sby_xspice) v(nx_xspice) v(ny_xspice)
+ v(pbat_xspice) v(pinv_xspice) v(det_run_xspice) v(zcs_az_xspice) v(zcs_en_xspice)
+ v(chg_en_xspice) v(clk_req_xspice) v(full_xspice)
tran 1n 53u 0 20n
set wr_singlescale
set wr_vecnames
wrdata views.txt v(clk) v(safe) v(peak) v(falling) v(zcs_done) v(full_in) v(invest3)
+ v(sax_icarus) v(sbx_icarus) v(say_icarus) v(sby_icarus) v(nx_icarus) v(ny_icarus)
+ v(pbat_icarus) v(pinv_icarus) v(det_run_icarus) v(zcs_az_icarus) v(zcs_en_icarus)
+ v(chg_en_icarus) v(clk_req_icarus) v(full_icarus)
+ v(sax_xspice) v(sbx_xspice) v(say_xspice) v(sby_xspice) v(nx_xspice) v(ny_xspice)
+ v(pbat_xspice) v(pinv_xspice) v(det_run_xspice) v(zcs_az_xspice) v(zcs_en_xspice)
+ v(chg_en_xspice) v(clk_req_xspice) v(full_xspice)

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
