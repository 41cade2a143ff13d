PHELDO sleep: bias off, hold and a kept code from the bench, no load
.include $ROOT/benches/include/sleep.spice
vdvdd dvdd_src 0 pwl(0 0 0.2u {dvdd})
.end
