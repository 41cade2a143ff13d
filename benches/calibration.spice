PHELDO calibration from enable with VIN steady, 1 mA load
.include $ROOT/benches/include/system.spice
.include $ROOT/benches/include/calibrate.spice
.end
