strobe count of a deck without a strobe node: DVDD at 1.2 V only
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k

.control
tran 10n 5u
.endc
.include $ROOT/benches/include/count_strobes.spice
.end
