Zero-current sensor ending a delivery into storage at 15 mA and 33 mA

.param t0 = 412.5n

* SUPPLIES AND BIAS
Vctl vctl 0 {vdd}
Vctl_zcs vctl_zcs 0 {vdd}
Vsto vsto_src 0 {vdd}
Iun vctl vbn 10n
Xun vbn vbn 0 0 sg13_hv_nmos w=1u l=5u ng=1 m=1
Iup vbp 0 10n
Xup vbp vbp vctl vctl sg13_hv_pmos w=2u l=5u ng=1 m=1

* SEQUENCER COMMANDS
* zcs_en and zcs_az rise four clocks before the drain ends, zcs_az falls one
* clock before PBAT is commanded closed.
Ven en_src 0 PWL(0 0 100n 0 102n {vdd} 2.1u {vdd} 2.102u 0)
Vaz az_src 0 PWL(0 0 100n 0 102n {vdd} 350n {vdd} 352n 0)
Vpbat pbat_src 0 PWL(0 0 {t0} 0 {t0 + 2n} {vdd} 2.1u {vdd} 2.102u 0)
Ren en_src en_h 1k
Raz az_src az_h 1k
Rpbat pbat_src pbat_h 1k

* BATTERY SWITCH DRIVER
* PBAT closes while PBAT_H is high and TRIP_H is low, through a taper of four.
.subckt driver pbat_h trip pbat_g vctl
Xti trip_b trip vctl vctl sg13_hv_pmos w=1u l=0.5u ng=1 m=1
Xtn trip_b trip 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
Xnp1 n0 pbat_h vctl vctl sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xnp2 n0 trip_b vctl vctl sg13_hv_pmos w=2u l=0.5u ng=1 m=1
Xnn1 n0 pbat_h nm 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
Xnn2 nm trip_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
Xp1 n1 n0 vctl vctl sg13_hv_pmos w=6u l=0.5u ng=1 m=1
Xn1 n1 n0 0 0 sg13_hv_nmos w=3u l=0.6u ng=1 m=1
Xp2 n2 n1 vctl vctl sg13_hv_pmos w=24u l=0.5u ng=2 m=1
Xn2 n2 n1 0 0 sg13_hv_nmos w=12u l=0.6u ng=2 m=1
Xp3 n3 n2 vctl vctl sg13_hv_pmos w=96u l=0.5u ng=8 m=1
Xn3 n3 n2 0 0 sg13_hv_nmos w=48u l=0.6u ng=4 m=1
Xp4 pbat_g n3 vctl vctl sg13_hv_pmos w=384u l=0.5u ng=32 m=1
Xn4 pbat_g n3 0 0 sg13_hv_nmos w=192u l=0.6u ng=16 m=1
.ends

* DELIVERY LEG 15: 15m at the start of the delivery
* The current source stands in for the drain, which leaves the inductor at
* its peak current. It is released at t0, when PBAT is commanded closed.
Iforce_15 ly_15 0 PWL(0 15m {t0} 15m {t0 + 2n} 0)
Rl_15 0 lx_15 3.4
Vsense_15 lx_15 lxi_15 0
L_15 lxi_15 ly_15 100u
Cly_15 ly_15 0 2p
* wire estimate 2 pF: LY pad, bond wire and inductor
Rsto_15 vsto_src vsto_15 0.5
Csto_15 vsto_15 0 1u
Xpbat_15 ly_15 pbat_g_15 vsto_15 vsto_15 sg13_hv_pmos w=3000u l=0.5u ng=150 m=1
Cpg_15 pbat_g_15 0 0.2p
* wire estimate 0.2 pF on the PBAT gate
Xdriver_15 pbat_h trip_15 pbat_g_15 vctl driver
Xzcs_15 ly_15 vsto_15 en_h az_h pbat_g_15 trip_15 vbn vbp vctl_zcs 0 zero_current_sensor
Ctrip_15 trip_15 0 20f
* wire estimate 20 fF plus the level_down input on TRIP_H

* DELIVERY LEG 33: 33m at the start of the delivery
* The current source stands in for the drain, which leaves the inductor at
* its peak current. It is released at t0, when PBAT is commanded closed.
Iforce_33 ly_33 0 PWL(0 33m {t0} 33m {t0 + 2n} 0)
Rl_33 0 lx_33 3.4
Vsense_33 lx_33 lxi_33 0
L_33 lxi_33 ly_33 100u
Cly_33 ly_33 0 2p
* wire estimate 2 pF: LY pad, bond wire and inductor
Rsto_33 vsto_src vsto_33 0.5
Csto_33 vsto_33 0 1u
Xpbat_33 ly_33 pbat_g_33 vsto_33 vsto_33 sg13_hv_pmos w=3000u l=0.5u ng=150 m=1
Cpg_33 pbat_g_33 0 0.2p
* wire estimate 0.2 pF on the PBAT gate
Xdriver_33 pbat_h trip_33 pbat_g_33 vctl driver
Xzcs_33 ly_33 vsto_33 en_h az_h pbat_g_33 trip_33 vbn vbp vctl_zcs 0 zero_current_sensor
Ctrip_33 trip_33 0 20f
* wire estimate 20 fF plus the level_down input on TRIP_H

.option method=gear reltol=1e-4
.save v(vctl) v(pbat_g_15) v(pbat_g_33) v(trip_15) v(trip_33) i(vsense_15) i(vsense_33) i(vctl_zcs)

.control
tran 0.2n 2.2u
let half = v(vctl)[0] / 2
meas tran close_15 when v(pbat_g_15)=$&half fall=1
meas tran close_33 when v(pbat_g_33)=$&half fall=1
meas tran open_15 when v(pbat_g_15)=$&half rise=1
meas tran open_33 when v(pbat_g_33)=$&half rise=1
meas tran trip_15 when v(trip_15)=$&half rise=1
meas tran trip_33 when v(trip_33)=$&half rise=1
meas tran current_15 find i(vsense_15) at=$&open_15
meas tran current_33 find i(vsense_33) at=$&open_33
meas tran zcs_on avg i(vctl_zcs) from=110n to=2.09u
meas tran zcs_off avg i(vctl_zcs) from=30n to=95n
let residual_15_pct = 100 * abs(current_15) / 15m
let residual_33_pct = 100 * abs(current_33) / 33m
let residual_pct = (residual_15_pct + residual_33_pct + abs(residual_15_pct - residual_33_pct)) / 2
let residual_15_ma = 1e3 * current_15
let residual_33_ma = 1e3 * current_33
let trip_delay_ns = 1e9 * ((open_15 - trip_15) + (open_33 - trip_33)) / 2
let delivery_15_ns = 1e9 * (open_15 - close_15)
let delivery_33_ns = 1e9 * (open_33 - close_33)
let zcs_on_ua = -1e6 * zcs_on / 2
let zcs_off_na = -1e9 * zcs_off / 2
echo "residual_15_ma = $&residual_15_ma"
echo "residual_33_ma = $&residual_33_ma"
echo "residual_pct = $&residual_pct"
echo "trip_delay_ns = $&trip_delay_ns"
echo "delivery_15_ns = $&delivery_15_ns"
echo "delivery_33_ns = $&delivery_33_ns"
echo "zcs_on_ua = $&zcs_on_ua"
echo "zcs_off_na = $&zcs_off_na"
rusage totcputime
.endc
.end
