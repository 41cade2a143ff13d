PHELDO wake: calibration at 1 mA, 10 us of sleep with no load, wake with the kept code
.include $ROOT/benches/include/system.spice
.include $ROOT/benches/include/wake.spice
vvin vin_src 0 pwl(0 0 1u {vdd})

.control
tran 5n 32u 0 50n uic
let error_from = 31u
.endc
.include $ROOT/benches/include/wake_read.spice
.end
