* VIN dip while regulating at 1 mA after calibration; the deck adds vin_src with its dip
vdvdd dvdd_src 0 pwl(0 0 0.2u {dvdd})
vrst rst_src 0 pwl(0 0 0.5u 0 0.505u {dvdd})
ven en_src 0 pwl(0 0 1.5u 0 1.505u {dvdd})
vskip skip_src 0 0
vpd pd_src 0 0
viload iload_ctl 0 1m

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
option method=gear reltol=1e-3 klu rshunt=1e12
save vout vref dvdd done code5 code4 code3 code2 code1 code0
tran 5n 33u 0 50n uic

* highest output over the whole run
meas tran vout_peak_v max v(vout)

* error at the end, after the new calibration or after the hold alone
meas tran vout_end avg v(vout) from=32u to=33u
meas tran vref_end avg v(vref) from=32u to=33u
let error_mv = (vout_end - vref_end)*1000
echo "error_mv = $&error_mv"
.endc
.include $ROOT/benches/include/read_code.spice
