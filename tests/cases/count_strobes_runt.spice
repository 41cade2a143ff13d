strobe count with runts: three pulses to 1.2 V and two to 0.55 V, below half of DVDD at 1.2 V
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k
vstrobe strobe 0 pwl(0 0 1u 0 1.01u 1.2 1.51u 1.2 1.52u 0 2u 0 2.01u 0.55 2.51u 0.55 2.52u 0
+ 3u 0 3.01u 1.2 3.51u 1.2 3.52u 0 4u 0 4.01u 0.55 4.51u 0.55 4.52u 0 5u 0 5.01u 1.2 5.51u 1.2 5.52u 0)
rstrobe strobe 0 1k

.control
tran 10n 7u
.endc
.include $ROOT/benches/include/count_strobes.spice
.end
