* calibration at 1 mA, then pd for 10 us from 15 us with the load falling to zero, and a wake at 25 us with
* the load back at 1 mA; a deck adds vin_src and runs the transient, and the measures follow in wake_read.spice
vdvdd dvdd_src 0 pwl(0 0 0.2u {dvdd})
vrst rst_src 0 pwl(0 0 0.5u 0 0.505u {dvdd})
ven en_src 0 pwl(0 0 1.5u 0 1.505u {dvdd})
vskip skip_src 0 0
vpd pd_src 0 pwl(0 0 15u 0 15.005u {dvdd} 25u {dvdd} 25.005u 0)
viload iload_ctl 0 pwl(0 1m 15u 1m 16u 0 25u 0 26u 1m)

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
option method=gear reltol=1e-3 klu rshunt=1e12
save vin vout vref dvdd done code5 code4 code3 code2 code1 code0
.endc
