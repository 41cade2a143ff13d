PHELDO wake with VIN at 2.1 V: VIN falls during the sleep and returns 10 us after pd falls
.include $ROOT/benches/include/system.spice
.include $ROOT/benches/include/wake.spice
vvin vin_src 0 pwl(0 0 1u {vdd} 17u {vdd} 18u 2.1 35u 2.1 36u {vdd})

.control
* reltol 1e-3 stopped the run at slow with 'timestep too small' as VIN returned
option reltol=1e-4
tran 5n 40u 0 50n uic
let error_from = 39u

* output while VIN is below the monitor's trip
meas tran vout_low max v(vout) from=18u to=35u
let vout_low_mv = vout_low*1000
echo "vout_low_mv = $&vout_low_mv"
.endc
.include $ROOT/benches/include/wake_read.spice
.end
