PHELDO with VIN up and DVDD never present, no load
.include $ROOT/benches/include/sleep.spice
vdvdd dvdd_src 0 0
.end
