* calibration from enable with VIN up early and steady, 1 mA load
vvin vin_src 0 pwl(0 0 1u {vdd})
vdvdd dvdd_src 0 pwl(0 0 0.2u {dvdd})
vrst rst_src 0 pwl(0 0 0.5u 0 0.505u {dvdd})
ven en_src 0 pwl(0 0 1.5u 0 1.505u {dvdd})
vskip skip_src 0 0
vpd pd_src 0 0
viload iload_ctl 0 1m

* replica of one DAC unit on the core's gate line, since the extracted core renames its devices
xunit_probe unit_drain xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
vunit_probe unit_bias unit_drain 0
vunit_bias unit_bias 0 2

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save vout vref dvdd strobe code5 code4 code3 code2 code1 code0 i(vunit_probe)
tran 5n 16u 0 50n uic
.endc
.include $ROOT/benches/include/calibration_read.spice
