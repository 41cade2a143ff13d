PHELDO short brownout: VIN falls to 2.0 V in 1 us and rises again at once while regulating at 1 mA
.include $ROOT/benches/include/system.spice

vvin vin_src 0 pwl(0 0 1u {vdd} 15u {vdd} 16u 2.0 17u {vdd})
.include $ROOT/benches/include/brownout.spice
.end
