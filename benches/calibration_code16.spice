PHELDO calibration with a planted input offset that puts the balance just above code 16
.include $ROOT/benches/include/system.spice
.include $ROOT/benches/include/plant16.spice
.include $ROOT/benches/include/calibrate.spice
.end
