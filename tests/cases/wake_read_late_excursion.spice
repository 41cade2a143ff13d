wake with two excursions: 0.3 us to 1.17 V back in the 1% band at 30.3 us, then 3 us to 1.0 V back at 36.5 us
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k
vvref vref 0 1.2
rvref vref 0 1k
vvout vout 0 pwl(0 1.2 15u 1.2 16u 0 25u 0 27u 1.188 27.2u 1.2 30u 1.2 30.05u 1.17 30.2u 1.17 30.3u 1.188
+ 30.35u 1.2 33u 1.2 33.1u 1.0 36u 1.0 36.5u 1.188 36.6u 1.2)
rvout vout 0 1k
vdone done 0 pwl(0 0 4.99u 0 5.01u 1.2 15u 1.2 15.02u 0 26.99u 0 27.01u 1.2)
rdone done 0 1k

* code 30 (011110) until 30 us, then 29 (011101)
vcode5 code5 0 0
vcode4 code4 0 1.2
vcode3 code3 0 1.2
vcode2 code2 0 1.2
vcode1 code1 0 pwl(0 1.2 30u 1.2 30.01u 0)
vcode0 code0 0 pwl(0 0 30u 0 30.01u 1.2)
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.control
tran 10n 40u
let error_from = 39u
.endc
.include $ROOT/benches/include/wake_read.spice
.end
