strobe count of a known train: nine 0.5 us pulses to 1.2 V at 1 us spacing, DVDD at 1.2 V
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k
vstrobe strobe 0 pwl(0 0 1u 0 1.01u 1.2 1.51u 1.2 1.52u 0 2u 0 2.01u 1.2 2.51u 1.2 2.52u 0
+ 3u 0 3.01u 1.2 3.51u 1.2 3.52u 0 4u 0 4.01u 1.2 4.51u 1.2 4.52u 0 5u 0 5.01u 1.2 5.51u 1.2 5.52u 0
+ 6u 0 6.01u 1.2 6.51u 1.2 6.52u 0 7u 0 7.01u 1.2 7.51u 1.2 7.52u 0 8u 0 8.01u 1.2 8.51u 1.2 8.52u 0
+ 9u 0 9.01u 1.2 9.51u 1.2 9.52u 0)
rstrobe strobe 0 1k

.control
tran 10n 11u
.endc
.include $ROOT/benches/include/count_strobes.spice
.end
