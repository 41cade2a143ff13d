calibration of known shape: error 0.2 mV until 15.5 us then rising to 0.4 mV at 16 us, unit at 99% at the second strobe
vdvdd dvdd 0 1.2
rdvdd dvdd 0 1k
vvref vref 0 1.2
rvref vref 0 1k
vvout vout 0 pwl(0 1.2002 15.5u 1.2002 16u 1.2004)
rvout vout 0 1k

* strobes rise at 8.5 and 9 us
vstrobe strobe 0 pwl(0 0 8.5u 0 8.51u 1.2 8.7u 1.2 8.71u 0 9u 0 9.01u 1.2 9.2u 1.2 9.21u 0)
rstrobe strobe 0 1k

* replica unit current: 49.5 nA at the second strobe, 50 nA from 10 us
vunit unit 0 pwl(0 0 9u 49.5n 10u 50n)
runit unit unit_probe 1
vunit_probe unit_probe 0 0

* code 30 (011110)
vcode5 code5 0 0
vcode4 code4 0 1.2
vcode3 code3 0 1.2
vcode2 code2 0 1.2
vcode1 code1 0 1.2
vcode0 code0 0 0
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.control
tran 5n 16u
.endc
.include $ROOT/benches/include/calibration_read.spice
.end
