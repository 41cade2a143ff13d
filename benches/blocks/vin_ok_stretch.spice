vin_ok_stretch block testbench
.include $ROOT/analog/vin_ok_stretch.spice

.csparam vddv={vdd}

vin vin 0 {vdd}
vblock vin vin_block 0
vdvdd dvdd 0 {dvdd}

* vin_ok lows of 50 ns, 0.4 us and 3 us, then a sleep of 20 us and a wake
vok ok_source 0 pwl(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0 10.05u 0 10.055u {vdd}
+ 16u {vdd} 16.005u 0 16.4u 0 16.405u {vdd} 22u {vdd} 22.005u 0 25u 0 25.005u {vdd}
+ 32.3u {vdd} 32.305u 0 52u 0 52.005u {vdd})
rok ok_source ok_in 1k
xn_drive1 ok_mid ok_in 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_drive1 ok_mid ok_in vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_drive2 ok ok_mid 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_drive2 ok ok_mid vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xcw_ok ok 0 cparasitic c=10f

xdut vin_block 0 ok ok_st vin_ok_stretch
xdown dvdd 0 ok_st ok_dvdd level_down
xcw_st ok_st 0 cparasitic c=10f

* vin ramps with vin_ok low
vin_ramp vin_ramp 0 pwl(0 0 10u {vdd})
xn_drive_ramp1 ok_ramp_mid 0 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_drive_ramp1 ok_ramp_mid 0 vin_ramp vin_ramp sg13_hv_pmos w=1u l=0.45u ng=1
xn_drive_ramp2 ok_ramp ok_ramp_mid 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xp_drive_ramp2 ok_ramp ok_ramp_mid vin_ramp vin_ramp sg13_hv_pmos w=2u l=0.45u ng=1
xdut_ramp vin_ramp 0 ok_ramp ok_st_ramp vin_ok_stretch
xdown_ramp dvdd 0 ok_st_ramp ok_dvdd_ramp level_down

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save ok ok_st i(vblock) ok_st_ramp
tran 5n 56u

let half = vddv/2

* output delay after the long low
meas tran delay_long trig v(ok) val=$&half rise=1 td=24u targ v(ok_st) val=$&half rise=1 td=24u
let delay_long_us = 1e6*delay_long

* static current with vin_ok high
meas tran i_high avg i(vblock) from=28u to=32u
let i_static_na = 1e9*i_high

* a wake after a long low
meas tran sleep_peak_v max v(ok_st) from=32.5u to=51.9u
meas tran wake_delay trig v(ok) val=$&half rise=1 td=51u targ v(ok_st) val=$&half rise=1 td=51u
let wake_delay_us = 1e6*wake_delay

* power-up with vin_ok low
meas tran powerup_peak_v max v(ok_st_ramp)

echo "delay_long_us = $&delay_long_us"
echo "wake_delay_us = $&wake_delay_us"
echo "i_static_na = $&i_static_na"
echo "sleep_peak_v = $&sleep_peak_v"
echo "powerup_peak_v = $&powerup_peak_v"
.endc

* stretched lows
.include $ROOT/benches/include/stretch_read.spice

.end
