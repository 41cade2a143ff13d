dvdd_detector block testbench
.include $ROOT/analog/dvdd_detector.spice

.csparam vddv={vdd}
.csparam dvddv={dvdd}

* dvdd falls and rises in 1 us, then a slow ramp down and up
vin vin 0 {vdd}
vblock vin vin_block 0
vload vin_load 0 {vdd}
vdvdd dvdd_source 0 pwl(0 {dvdd} 20u {dvdd} 21u 0 40u 0 41u {dvdd} 60u {dvdd} 120u 0 130u 0 190u {dvdd} 200u {dvdd})
rdvdd dvdd_source dvdd 10
xdet vin_block 0 dvdd lost dvdd_detector

* loads, the hold gate and the shifter to dvdd
xn_nor hold_b lost 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_nor hold_b lost vin_load vin_load sg13_hv_pmos w=6u l=0.45u ng=1
xdown dvdd 0 lost lost_dvdd level_down
xcw_lost lost 0 cparasitic c=20f

* vin ramps with dvdd absent
vin_absent vin_absent 0 pwl(0 0 10u {vdd})
xdet_absent vin_absent 0 0 lost_absent dvdd_detector
xn_nor_absent hold_absent lost_absent 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_nor_absent hold_absent lost_absent vin_absent vin_absent sg13_hv_pmos w=6u l=0.45u ng=1
xdown_absent 0 0 lost_absent lost_dvdd_absent level_down
xcw_absent lost_absent 0 cparasitic c=20f

* vin ramps with dvdd present
vin_present vin_present 0 pwl(0 0 10u {vdd})
vdvdd_present dvdd_present 0 {dvdd}
xdet_present vin_present 0 dvdd_present lost_present dvdd_detector
xn_nor_present hold_present lost_present 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_nor_present hold_present lost_present vin_present vin_present sg13_hv_pmos w=6u l=0.45u ng=1
xdown_present dvdd_present 0 lost_present lost_dvdd_present level_down
xcw_present lost_present 0 cparasitic c=20f

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save dvdd lost xdet.sense i(vblock) vin_absent lost_absent lost_present
tran 10n 200u

* set and release
let set_level = 0.9*vddv
let release_level = 0.1*vddv
meas tran t_set trig v(dvdd) val=0.7 fall=1 targ v(lost) val=$&set_level rise=1
meas tran t_release trig v(dvdd) val=0.7 rise=1 targ v(lost) val=$&release_level fall=1
let t_set_us = 1e6*t_set
let t_release_us = 1e6*t_release

* trip points on the slow ramp
let half = vddv/2
meas tran t_trip when v(lost)=$&half rise=1 from=60u to=125u
meas tran trip_v find v(dvdd) at=t_trip
meas tran t_trip_rise when v(xdet.sense)=$&half fall=1 from=125u to=195u
meas tran trip_rise_v find v(dvdd) at=t_trip_rise

* static current with dvdd present and absent
meas tran i_present avg i(vblock) from=15u to=20u
meas tran i_absent avg i(vblock) from=35u to=40u
let i_static_na = 1e9*i_present
let i_absent_na = 1e9*i_absent
meas tran low_v find v(lost) at=20u

* power-up with dvdd absent, the vin above which the flag stays high
let missing = v(vin_absent)*(v(lost_absent) lt 0.9*v(vin_absent))
let flag_vin_v = vecmax(missing)

* power-up with dvdd present
meas tran powerup_peak_v max v(lost_present)

echo "trip_v = $&trip_v"
echo "trip_rise_v = $&trip_rise_v"
echo "t_set_us = $&t_set_us"
echo "t_release_us = $&t_release_us"
echo "i_static_na = $&i_static_na"
echo "i_absent_na = $&i_absent_na"
echo "low_v = $&low_v"
echo "flag_vin_v = $&flag_vin_v"
echo "powerup_peak_v = $&powerup_peak_v"
.endc

.end
