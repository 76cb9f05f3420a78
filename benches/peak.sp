peak: detector firing against the true peak after real drain and dump edges
.param src_delay=0 src_phase=30.86 sto_level={vdd}
.include spice/power_stage.sp
.include benches/source.sp

* The switches follow the sequencer's phase table on a 62.5 ns grid, driven from bench
* sources, and each drain starts 300 us after the true peak so that a late firing still
* lands ahead of it. The source starts 300 us past its zero crossing, so the first hold
* rises from ground as it does after a drain, with the smallest swing of any hold.
* Two holds are measured: positive after the first release, and negative after an
* invested dump. RUN_H rises with the last switch change of each transfer, and the
* detector holds its own input until the pads have settled.
.param clock=62.5n quarter=38 invest=12 edge=2n vh={vdd}
.param tdel1={1.0*sqrt(cpz*lind)/vdd}
.param tp1=1.75m tp2=3.5m

* first drain, investment and dump
* PBAT is requested with NX, a clock before SBY and NY open. PINV is requested a clock
* into the delivery and takes LY over when PBAT's request falls, standing in for the
* sensor's trip. INVEST counts from the synchronised trip, two clocks later.
.param a1={tp1+clock} b1={a1+quarter*clock} d1={b1+clock} arm1={d1+clock} e1={d1+tdel1}
.param h1={e1+2*clock} m1={h1+(invest-1)*clock} i1={h1+invest*clock} c1={i1+clock}
.param j1={c1+clock} k1={j1+(quarter-2)*clock} l1={k1+clock}
.param release0=100u release1={l1}
.csparam tpeak1={tp1} tpeak2={tp2}
.csparam trelease1={release0} trelease2={release1}

vsax sax_src 0 pwl(0 0 {a1} 0 {a1+edge} {vh} {j1} {vh} {j1+edge} 0)
vsbx sbx_src 0 pwl(0 0 {c1} 0 {c1+edge} {vh} {k1} {vh} {k1+edge} 0)
vsay say_src 0 pwl(0 0 {m1} 0 {m1+edge} {vh})
vsby sby_src 0 pwl(0 {vh} {d1} {vh} {d1+edge} 0)
vnx nx_src 0 pwl(0 {vh} {tp1} {vh} {tp1+edge} 0 {b1} 0 {b1+edge} {vh} {j1} {vh} {j1+edge} 0
+ {l1} 0 {l1+edge} {vh})
vny ny_src 0 pwl(0 {vh} {d1} {vh} {d1+edge} 0 {m1} 0 {m1+edge} {vh})
vpbat pbat_src 0 pwl(0 0 {b1} 0 {b1+edge} {vh} {e1} {vh} {e1+edge} 0)
vpinv pinv_src 0 pwl(0 0 {arm1} 0 {arm1+edge} {vh} {i1} {vh} {i1+edge} 0)
vrun run_src 0 pwl(0 0 {release0} 0 {release0+edge} {vh} {tp1} {vh} {tp1+edge} 0
+ {release1} 0 {release1+edge} {vh})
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
+ PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H power_stage
* the supervisor's input
cdone ENTRY_DONE_H 0 10f
* the SAFE core shifter's input with its wire
ctaken SAFE_TAKEN_H 0 310f
xref EN_H READY_H VBN VBP VCTL 0 bias_reference
xdet PA PB RUN_H PEAK_H FALL_H VBN VBP VCTL 0 peak_detector
* the other bias users, about eight mirror gates on each line
cvbn VBN 0 150f
cvbp VBP VCTL 150f
* level shifter inputs on the flags
cpeak PEAK_H 0 10f
cfall FALL_H 0 10f

.control
save v(PA) v(PB) v(PEAK_H) v(FALL_H) v(VCTL)
tran 50n 3.5m 0 2u uic
let vcp = abs(v(PA) - v(PB))
let vhalf = v(VCTL)[length(time) - 1]/2
let flags = max(v(PEAK_H), v(FALL_H))
let worst = 0
let flags_off = 0
let false_falls = 0
let missed = 0
let tend_hold = 0

* EACH HOLD
* A hold counts as fired only if PEAK_H is low at the release and rises before the drain.
foreach hold 1 2
  let trelease = trelease$hold
  let tpeak = tpeak$hold
  meas tran flags_held max flags from=$&tend_hold to=$&trelease
  meas tran peak_start find v(PEAK_H) at=$&trelease
  meas tran peak_max max v(PEAK_H) from=$&trelease to=$&tpeak
  meas tran vtrue max vcp from=$&trelease to=$&tpeak
  meas tran tnear1 when vcp={0.9999*vtrue} rise=1 from=$&trelease to=$&tpeak
  meas tran tnear2 when vcp={0.9999*vtrue} fall=1 from=$&trelease to=$&tpeak
  let ttrue = (tnear1 + tnear2)/2
  meas tran fall_rising max v(FALL_H) from=$&trelease to=$&ttrue
  if flags_held > flags_off
    let flags_off = flags_held
  end
  if fall_rising > vhalf
    let false_falls = false_falls + 1
  end
  if peak_start < vhalf and peak_max > vhalf
    meas tran tfire when v(PEAK_H)=$&vhalf rise=1 from=$&trelease to=$&tpeak
    meas tran vfire find vcp at=$&tfire
    let error = 100*(vtrue - vfire)/vtrue
    let late_us = (tfire - ttrue)*1e6
    echo "hold $hold: fired $&late_us us after the peak at $&vfire V of $&vtrue V, error $&error %"
  else
    let error = 100
    let missed = missed + 1
    echo "hold $hold: no firing between the release and the drain"
  end
  if error > worst
    let worst = error
  end
  let tend_hold = tpeak + 1u
end

* FIGURES
let error_pct = worst
let points = length(time)
echo "error_pct = $&error_pct"
echo "missed_holds = $&missed"
echo "false_falls = $&false_falls"
echo "flags_off_max_v = $&flags_off"
echo "time points: $&points"
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
