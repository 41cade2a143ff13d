PHELDO typical run: VIN ramp, enable, calibration, 1 mA, 0.1 mA, 0.1 to 10 mA step and back
.include $ROOT/benches/include/system.spice

* dvdd first with its power-on reset, then VIN, then EN
vdvdd dvdd_src 0 pwl(0 0 1u {dvdd})
vrst rst_src 0 pwl(0 0 2u 0 2.005u {dvdd})
vvin vin_src 0 pwl(0 0 3u 0 13u {vdd})
ven en_src 0 pwl(0 0 15u 0 15.005u {dvdd})
vskip skip_src 0 0
vpd pd_src 0 0

* 1 mA, 0.1 mA, 10 mA with 2 us edges, 0.1 mA
viload iload_ctl 0 pwl(0 1m 35u 1m 36u 0.1m 45u 0.1m 47u 10m 55u 10m 57u 0.1m 65u 0.1m)

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
option method=gear reltol=1e-3 klu rshunt=1e12
save vin vout vref dvdd done strobe xdut.out xdut.diode xdut.gate code5 code4 code3 code2 code1 code0 i(vvin) i(vdvdd) i(vload)
tran 5n 65u 0 50n uic

* waveforms for the datasheet's plots, in the run's own folder
wrdata typical_waves.txt v(vin) v(vout) v(xdut.gate) v(xdut.out) v(xdut.diode) v(strobe) v(done) i(vload)

* error at 1 mA
meas tran vout_final avg v(vout) from=33u to=35u
meas tran vref_final avg v(vref) from=33u to=35u
let error_mv = (vout_final - vref_final)*1000

* ready: done, and the last moment out of 1% before the load moves
meas tran t_done when v(done)=0.6 rise=1
let outside = (abs(v(vout) - vout_final) gt 0.01*vout_final)*(time lt 35u)
let t_last_out = vecmax(outside*time)
let t_ready_us = (max(t_done, t_last_out) - 15u)*1e6

* quiescent current at 0.1 mA from VIN and DVDD, less the load
meas tran i_vin avg i(vvin) from=43u to=45u
meas tran i_dvdd avg i(vdvdd) from=43u to=45u
meas tran i_load avg i(vload) from=43u to=45u
let iq_ua = (-i_vin - i_dvdd - i_load)*1e6

* 0.1 to 10 mA in 2 us
meas tran vout_light avg v(vout) from=43u to=45u
meas tran vout_min min v(vout) from=45u to=55u
let undershoot_mv = (vout_light - vout_min)*1000

echo "error_mv = $&error_mv"
echo "t_ready_us = $&t_ready_us"
echo "iq_ua = $&iq_ua"
echo "undershoot_mv = $&undershoot_mv"
.endc
.include $ROOT/benches/include/read_code.spice
.include $ROOT/build/generated/max_hv.spice
.include $ROOT/build/generated/rails.spice
.end
