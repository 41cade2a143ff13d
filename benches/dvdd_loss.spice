PHELDO DVDD loss: regulating at 1 mA, DVDD falls to 0 V in 1 us for 5 us, and returns with its power-on reset
.include $ROOT/benches/include/system.spice

* EN and SKIP come from the DVDD domain and fall with it; SKIP sets the first regulation at mid-scale, so that
* the run is short, and the reset leaves it low, so that DVDD's return brings a whole calibration
* the power-on reset's output is supplied from DVDD and follows it down, so the logic reads no reset before
* DVDD is half gone
vvin vin_src 0 pwl(0 0 1u {vdd})
vdvdd dvdd_src 0 pwl(0 0 0.2u {dvdd} 9u {dvdd} 10u 0 15u 0 16u {dvdd})
vrst rst_src 0 pwl(0 0 0.5u 0 0.505u {dvdd} 9u {dvdd} 10u 0 17u 0 17.005u {dvdd})
ven en_src 0 pwl(0 0 1.5u 0 1.505u {dvdd} 9u {dvdd} 10u 0 15u 0 16u {dvdd})
vskip skip_src 0 pwl(0 0 0.5u 0 0.505u {dvdd} 9u {dvdd} 10u 0)
vpd pd_src 0 0
viload iload_ctl 0 1m

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
* reltol 1e-4: at 1e-3 the run at tt stopped with a too small timestep at 18.9 us, after the stretcher's timer became
* a resistor
option method=gear reltol=1e-4 klu rshunt=1e12
save vin vout vref dvdd done xdut.gate code5 code4 code3 code2 code1 code0
tran 5n 34u 0 50n uic

* pass gate against VIN from the start of DVDD's fall
let headroom = v(vin) - v(xdut.gate)
meas tran t_held when headroom=0.1 fall=1 from=9u
let gate_held_us = (t_held - 9u)*1e6
meas tran vout_peak_v max v(vout) from=9u to=34u

* error after the new calibration
meas tran vout_end avg v(vout) from=33u to=34u
meas tran vref_end avg v(vref) from=33u to=34u
let error_mv = (vout_end - vref_end)*1000
meas tran t_recal when v(done)=0.6 rise=1 from=16u
let recal_us = (t_recal - 16u)*1e6
echo "gate_held_us = $&gate_held_us"
echo "error_mv = $&error_mv"
echo "recal_us = $&recal_us"
.endc
.include $ROOT/benches/include/read_code.spice
.end
