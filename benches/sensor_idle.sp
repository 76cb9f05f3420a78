Zero-current sensor disabled through a power-up from zero

* SUPPLIES
* The sensor's VCTL has its own source, so the bias mirrors stay out of zcs_off_na.
Vctl_zcs vctl_zcs 0 PWL(0 0 10u {vdd})
Vsto vsto 0 PWL(0 0 10u {vdd})
Vbias vbias 0 PWL(0 0 10u {vdd})

* BIAS
Iun vbias vbn 10n
Xun vbn vbn 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1
Iup vbp 0 10n
Xup vbp vbp vbias vbias sg13_hv_pmos w=2u l=5u ng=1 m=1

* INPUTS
* EN_H and AZ_H low, PBAT open, LY resting at storage through the inductor.
Ven en_h 0 0
Vaz az_h 0 0
Vly vsto ly_meter 0
Rly ly_meter ly 3.4

Xzcs ly vsto en_h az_h vctl_zcs trip vbn vbp vctl_zcs 0 zero_current_sensor
Ctrip trip 0 20f
* wire estimate 20 fF plus the level_down input on TRIP_H

.option method=gear reltol=1e-4
.save i(vctl_zcs) i(vsto) i(vly) v(trip)

.control
tran 50n 200u 0 2u uic
meas tran ictl avg i(vctl_zcs) from=150u to=200u
meas tran isto avg i(vsto) from=150u to=200u
meas tran ily avg i(vly) from=150u to=200u
meas tran trip_max max v(trip) from=150u to=200u

* Vsto also carries the LY current through Vly.
let zcs_off_na = -1e9 * ictl
let zcs_off_vsto_na = -1e9 * (isto + ily)
let zcs_off_ly_na = 1e9 * ily
let trip_off_v = trip_max
echo "zcs_off_na = $&zcs_off_na"
echo "zcs_off_vsto_na = $&zcs_off_vsto_na"
echo "zcs_off_ly_na = $&zcs_off_ly_na"
echo "trip_off_v = $&trip_off_v"
.endc
.end
