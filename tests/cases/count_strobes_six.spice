strobe count of a known train: six 0.1 us pulses to 1.2 V at 2 us spacing, DVDD ramped up at the start
vdvdd dvdd 0 pwl(0 0 0.2u 1.2)
rdvdd dvdd 0 1k
vstrobe strobe 0 pwl(0 0 1u 0 1.01u 1.2 1.11u 1.2 1.12u 0 3u 0 3.01u 1.2 3.11u 1.2 3.12u 0
+ 5u 0 5.01u 1.2 5.11u 1.2 5.12u 0 7u 0 7.01u 1.2 7.11u 1.2 7.12u 0
+ 9u 0 9.01u 1.2 9.11u 1.2 9.12u 0 11u 0 11.01u 1.2 11.11u 1.2 11.12u 0)
rstrobe strobe 0 1k

.control
tran 10n 13u
.endc
.include $ROOT/benches/include/count_strobes.spice
.end
