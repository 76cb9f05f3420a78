* bench transducer, inductor, supplies and pin drivers around the harvester, shared
* by benches/fixture.sp and benches/fixture_late_reset.sp
.include benches/source.sp
.csparam en_start={en_time}

* CORE SUPPLY
* The core supply ramps up at core_on.
vcoresupply core_src 0 pwl(0 0 {core_on} 0 {core_on+2u} {vdd_core})
rcore core_src core 1
ccore core 0 100n
vddmeter core VDD 0

* CLOCK
.include benches/clock.sp

* ENABLE
ven en_src 0 pwl(0 0 {en_time} 0 {en_time+2n} {vdd_core})
ren en_src EN 1k

* INVESTMENT AND QUARTER CODES
* Bits 3 and 2 of INVEST follow invest_sel, so the control block switches between codes 0 and 12.
vinvsel invest_hi 0 0
rinv3 invest_hi INVEST3 1k
rinv2 invest_hi INVEST2 1k
rinv1 INVEST1 0 1k
rinv0 INVEST0 0 1k
vquarter quarter_hi 0 {vdd_core}
* quarter code 38 = 100110, chosen from the drain bench
rq5 quarter_hi QUARTER5 1k
rq4 QUARTER4 0 1k
rq3 QUARTER3 0 1k
rq2 quarter_hi QUARTER2 1k
rq1 quarter_hi QUARTER1 1k
rq0 QUARTER0 0 1k

* OUTPUT LOADS
cfull FULL 0 20f
cfault FAULT 0 20f

xdut PA PB LX LY VSTO VCTL VDD 0 CLK CLK_REQ EN INVEST0 INVEST1 INVEST2 INVEST3
+ QUARTER0 QUARTER1 QUARTER2 QUARTER3 QUARTER4 QUARTER5 FULL FAULT harvester
