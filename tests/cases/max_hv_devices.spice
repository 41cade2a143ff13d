hv terminal voltages of known waveforms: 3.0 V on xm1, 3.6 V on xm2 and only with b below xtop.lifted
.param sign=1

* stand-ins for the kit's devices, so that the deck runs without the kit
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rds d s 1g
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rds d s 1g
.ends

.subckt pair m n
xm2 m n m m sg13_hv_pmos w=1u l=1u
.ends

.subckt cell p q r
vlift lifted r {1.6*sign}
xm1 p q r 0 sg13_hv_nmos w=1u l=1u
xpair q lifted pair
.ends

* a peaks at 1 us, b dips at 4 us, c peaks at 7 us
va a 0 pwl(0 0 1u {3*sign} 2u 0)
vb b 0 pwl(0 0 3u 0 4u {-1*sign} 5u 0)
vc c 0 pwl(0 0 6u 0 7u {2*sign} 8u 0)
xtop a b c cell

.control
save a
tran 10n 10u
.endc
.include $ROOT/benches/include/max_hv.spice
.end
