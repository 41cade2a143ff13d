PHELDO brownout: VIN dips to 2.0 V while regulating at 1 mA after calibration, then comes back and the logic calibrates again
.include $ROOT/benches/include/system.spice

vvin vin_src 0 pwl(0 0 1u {vdd} 15u {vdd} 16u 2.0 19u 2.0 20u {vdd})
.include $ROOT/benches/include/brownout.spice

* second calibration, from VIN back at its corner value
.control
meas tran t_redone when v(done)=0.6 rise=2
let recal_us = (t_redone - 20u)*1e6
echo "recal_us = $&recal_us"
.endc
.end
