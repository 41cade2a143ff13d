PHELDO VIN dip to 2.0 V and back during the upper bits' trials of the planted code-16 search
.param phase=0
.include $ROOT/benches/include/system.spice
.include $ROOT/benches/include/plant16.spice

* the dip starts a fraction phase of a clock period after 7.6 us, so that the monitor trips near the bit-4 trial
vvin vin_src 0 pwl(0 0 1u {vdd} {7.6e-6 + phase*0.5e-6} {vdd} {8.6e-6 + phase*0.5e-6} 2.0
+ {9.6e-6 + phase*0.5e-6} {vdd})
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
save vout vref dvdd strobe done code5 code4 code3 code2 code1 code0
tran 5n 25u 0 50n uic

meas tran vout_end avg v(vout) from=24u to=25u
meas tran vref_end avg v(vref) from=24u to=25u
let error_mv = (vout_end - vref_end)*1000

meas tran t_done when v(done)=0.6 rise=1
let t_done_us = t_done*1e6
echo "error_mv = $&error_mv"
echo "t_done_us = $&t_done_us"
.endc

* a search that restarts strobes more than six times
.include $ROOT/benches/include/count_strobes.spice
.include $ROOT/benches/include/read_code.spice
.end
