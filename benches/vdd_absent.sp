vdd_absent: storage at 3.3 V with the core supply absent, then ramped
.param src_delay=1 src_phase=0 en_time=130u core_on=100u sto_level=3.3
.include benches/fixture.sp

.control
save v(sto) v(VCTL) v(VDD) v(xdut.SAFE_H) v(VSTO)
tran 20n 400u 0 5u uic
let isupply = (v(sto) - v(VSTO))*1e3 + (v(sto) - v(VCTL))*1e3
meas tran iabsent avg isupply from=20u to=90u
let safe_share = v(xdut.SAFE_H)/v(VSTO)
meas tran safe_absent min safe_share from=20u to=90u
meas tran safe_final find safe_share at=399u
let storage_ua_vdd_off = iabsent*1e6
let safe_held = safe_absent gt 0.9
let safe_released = safe_final lt 0.1
echo "storage_ua_vdd_off = $&storage_ua_vdd_off"
echo "safe_held = $&safe_held"
echo "safe_released = $&safe_released"

* CPU TIME
set dol = "$"
shell ps -o times -p $dol{PPID} | tail -n 1 | xargs echo cpu_s =
.endc
.end
