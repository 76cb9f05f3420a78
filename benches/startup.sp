startup: enable at two source phases 180 degrees apart, through the first drain
.param src_delay=0 src_phase=0 en_time=20u core_on=15u sto_level={vdd}
.include benches/fixture.sp

* unit mirror on the reference's NMOS bias line, loaded like one user
vmonmeter sto mon_d 0
xmon mon_d xdut.xctl.VBN 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1

.control
save i(vlmeter) i(vstometer) i(vmonmeter) v(VSTO) v(PA) v(PB) v(xdut.pbat_g) v(VCTL)
let settle_worst = 0
let drain_worst = 1000

foreach phase 0 180
  alter @ipz[sin] = [ 0 20u 285.714285714 0 0 $phase ]
  alter vinvsel dc = $&vcore
  tran 20n 2.1m 0 5u uic

  * reference settling against its value at the end of the run
  let ifinal = i(vmonmeter)[length(time) - 1]
  let error = abs(i(vmonmeter)/ifinal - 1)
  meas tran tsettle when error=0.05 cross=last
  let settle_us = (tsettle - en_start)*1e6

  * first drain: storage energy up to the opening of the battery switch
  meas tran tdrain when i(vlmeter)=1m rise=1
  let vhalf = v(VCTL)[0]/2
  meas tran topen when v(xdut.pbat_g)=$&vhalf rise=1 from=$&tdrain
  let tlook = tdrain - 50u
  let vcp = abs(v(PA) - v(PB))
  meas tran vpeak max vcp from=$&tlook to=$&tdrain
  let psto = -v(VSTO)*i(vstometer)
  let tend = topen + 100n
  meas tran efirst integ psto from=$&tdrain to=$&tend
  let first_drain_pct = 100*efirst/(0.5*22n*vpeak*vpeak)
  echo "phase $phase: settle_us $&settle_us first_drain_pct $&first_drain_pct peak $&vpeak"

  if settle_us > settle_worst
    let settle_worst = settle_us
  end
  if first_drain_pct < drain_worst
    let drain_worst = first_drain_pct
  end
end

let settle_us = settle_worst
let first_drain_pct = drain_worst
echo "settle_us = $&settle_us"
echo "first_drain_pct = $&first_drain_pct"
.endc
.end
