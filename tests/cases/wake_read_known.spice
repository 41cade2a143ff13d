wake of known shape: vout back within 1% of 1.2006 V at 29.3 us, done again at 80% of it, code 30 then 29
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k
vvref vref 0 1.2
rvref vref 0 1k
vvout vout 0 pwl(0 1.2 15u 1.2 16u 0 25u 0 27u 0.96048 29.3u 1.188594 29.5u 1.2006)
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
