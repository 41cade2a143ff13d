PHELDO calibration with a planted input offset that puts the balance just above code 16
.include $ROOT/benches/include/system.spice

* -8.2 mV on the reference-side input device
.control
alter @n.xdut.xcore.xamp.xm2.nsg13_hv_nmos[delvto]=-0.0082
.endc
.include $ROOT/benches/include/calibrate.spice
.end
