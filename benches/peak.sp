peak: detector firing against the true peak after real drain and dump edges
.param src_delay=0 src_phase=0 sto_level={vdd}
.include spice/power_stage.sp
.include benches/source.sp

* The switches follow the sequencer's phase table on a 62.5 ns grid, driven from bench
* sources, and each drain starts 300 us after the source's zero crossing so that a late
* firing still lands ahead of it. Four holds are measured: positive after release,
* negative after an invested dump, positive after a negative drain, negative with no investment.
.param clock=62.5n quarter=38 invest=12 edge=2n vh={vdd}
.param tdel1={1.0*sqrt(cpz*lind)/vdd} tdel2={2.2*sqrt(cpz*lind)/vdd}
.param tp1={1.75m+300u} tp2={3.5m+300u} tp3={5.25m+300u} tp4={7.0m+300u}

* first drain, investment and dump
.param a1={tp1+clock} b1={a1+quarter*clock} d1={b1+clock} e1={d1+tdel1} f1={e1+clock}
.param g1={f1+clock} h1={g1+clock} i1={h1+invest*clock} j1={i1+clock} k1={j1+quarter*clock}
.param l1={k1+clock}
* negative drain
.param a2={tp2+clock} b2={a2+quarter*clock} d2={b2+clock} e2={d2+tdel2} r2={e2+clock}
.param s2={r2+clock}
* positive drain with no investment
.param a3={tp3+clock} b3={a3+quarter*clock} d3={b3+clock} e3={d3+tdel1} f3={e3+clock}
.param release0=20u release1={l1+4*clock} release2={s2+4*clock} release3={f3+6*clock}
.csparam tpeak1={tp1} tpeak2={tp2} tpeak3={tp3} tpeak4={tp4}
.csparam trelease1={release0} trelease2={release1} trelease3={release2} trelease4={release3}

vsax sax_src 0 pwl(0 0 {a1} 0 {a1+edge} {vh} {j1} {vh} {j1+edge} 0
+ {a3} 0 {a3+edge} {vh} {f3+2*clock} {vh} {f3+2*clock+edge} 0)
vsbx sbx_src 0 pwl(0 0 {i1} 0 {i1+edge} {vh} {k1} {vh} {k1+edge} 0
+ {a2} 0 {a2+edge} {vh} {s2} {vh} {s2+edge} 0)
vsay say_src 0 pwl(0 0 {i1} 0 {i1+edge} {vh} {d2} {vh} {d2+edge} 0
+ {f3+clock} 0 {f3+clock+edge} {vh})
vsby sby_src 0 pwl(0 {vh} {d1} {vh} {d1+edge} 0 {r2} 0 {r2+edge} {vh} {d3} {vh} {d3+edge} 0)
vnx nx_src 0 pwl(0 {vh} {tp1} {vh} {tp1+edge} 0 {b1} 0 {b1+edge} {vh} {j1} {vh} {j1+edge} 0
+ {l1} 0 {l1+edge} {vh} {tp2} {vh} {tp2+edge} 0 {b2} 0 {b2+edge} {vh}
+ {tp3} {vh} {tp3+edge} 0 {b3} 0 {b3+edge} {vh})
vny ny_src 0 pwl(0 {vh} {d1} {vh} {d1+edge} 0 {f1} 0 {f1+edge} {vh} {g1} {vh} {g1+edge} 0
+ {i1} 0 {i1+edge} {vh} {d2} {vh} {d2+edge} 0 {r2} 0 {r2+edge} {vh} {d3} {vh} {d3+edge} 0
+ {f3} 0 {f3+edge} {vh})
vpbat pbat_src 0 pwl(0 0 {d1} 0 {d1+edge} {vh} {e1} {vh} {e1+edge} 0
+ {d2} 0 {d2+edge} {vh} {e2} {vh} {e2+edge} 0 {d3} 0 {d3+edge} {vh} {e3} {vh} {e3+edge} 0)
vpinv pinv_src 0 pwl(0 0 {h1} 0 {h1+edge} {vh} {i1} {vh} {i1+edge} 0)
vrun run_src 0 pwl(0 0 {release0} 0 {release0+edge} {vh} {tp1} {vh} {tp1+edge} 0
+ {release1} 0 {release1+edge} {vh} {tp2} {vh} {tp2+edge} 0
+ {release2} 0 {release2+edge} {vh} {tp3} {vh} {tp3+edge} 0
+ {release3} 0 {release3+edge} {vh})
ven en_src 0 pwl(0 0 15u 0 {15u+edge} {vh})
rsax sax_src SAX_H 1k
rsbx sbx_src SBX_H 1k
rsay say_src SAY_H 1k
rsby sby_src SBY_H 1k
rnx nx_src NX_H 1k
rny ny_src NY_H 1k
rpbat pbat_src PBAT_H 1k
rpinv pinv_src PINV_H 1k
rrun run_src RUN_H 1k
ren en_src EN_H 1k
rsafe SAFE_H 0 1k
rtrip TRIP_H 0 1k

xps PA PB LX LY VSTO VCTL 0 SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H SAFE_H TRIP_H
+ PBAT_G PINV_G power_stage
xref EN_H READY_H VBN VBP VCTL 0 bias_reference
xdet PA PB RUN_H PEAK_H FALL_H VBN VBP VCTL 0 peak_detector
* the other bias users, about eight mirror gates on each line
cvbn VBN 0 150f
cvbp VBP VCTL 150f
* level shifter inputs on the flags
cpeak PEAK_H 0 10f
cfall FALL_H 0 10f

.control
save v(PA) v(PB) v(PEAK_H) v(VCTL) i(vlmeter)
tran 50n 7.35m 0 5u uic
let vcp = abs(v(PA) - v(PB))
let vhalf = v(VCTL)[length(time) - 1]/2
let worst = 0
foreach hold 1 2 3 4
  let trelease = trelease$hold
  let tpeak = tpeak$hold
  meas tran tfire when v(PEAK_H)=$&vhalf rise=1 from=$&trelease to=$&tpeak
  meas tran vfire find vcp at=$&tfire
  meas tran vtrue max vcp from=$&trelease to=$&tpeak
  let error = 100*(vtrue - vfire)/vtrue
  let early_us = (tpeak - 300u - tfire)*1e6
  echo "hold $hold: fired $&early_us us ahead of the peak at $&vfire V of $&vtrue V, error $&error %"
  if error > worst
    let worst = error
  end
end
let error_pct = worst
echo "error_pct = $&error_pct"
.endc
.end
