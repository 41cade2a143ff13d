PHELDO start-up with EN high before DVDD and through a 10 us VIN ramp, 1 mA load
.include $ROOT/benches/include/system.spice

ven en_src 0 {dvdd}
vdvdd dvdd_src 0 pwl(0 0 1u {dvdd})
vrst rst_src 0 pwl(0 0 2u 0 2.005u {dvdd})
vvin vin_src 0 pwl(0 0 3u 0 13u {vdd})
vskip skip_src 0 0
vpd pd_src 0 0
viload iload_ctl 0 1m

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
option method=gear reltol=1e-3 klu rshunt=1e12
save vin vout vref dvdd done code5 code4 code3 code2 code1 code0
tran 5n 27u 0 50n uic

meas tran vout_final avg v(vout) from=25u to=27u
meas tran vref_final avg v(vref) from=25u to=27u
let error_mv = (vout_final - vref_final)*1000

* ready from the end of the VIN ramp
meas tran t_done when v(done)=0.6 rise=1
let outside = abs(v(vout) - vout_final) gt 0.01*vout_final
let t_last_out = vecmax(outside*time)
let t_ready_us = (max(t_done, t_last_out) - 13u)*1e6

echo "error_mv = $&error_mv"
echo "t_ready_us = $&t_ready_us"
.endc
.include $ROOT/benches/include/read_code.spice
.include $ROOT/build/generated/max_hv.spice
.include $ROOT/build/generated/rails.spice
.end
