comparator trip point alone, with the amplifier's source impedance and a strobe at the VIN level
.param vcm={vdd-1.2}
.param vdiff=0
.csparam vddv={vdd}

* supply and strobe; the level shifters of the whole circuit are left out, so that the deck holds the comparator alone
vsup vin 0 {vdd}
vstrobe strobe_hv 0 pulse(0 {vdd} 50n 0.2n 0.2n 250n 500n)

* inp behind the amplifier's source impedance, inn behind the diode node
vp inp_src 0 {vcm+vdiff}
rp inp_src inp 4meg
cp inp 0 150f
vn inn_src 0 {vcm}
rn inn_src inn 10k
cn inn 0 150f

xdut vin 0 strobe_hv inp inn decision_hv comparator

.include $ROOT/benches/include/trip_search.spice

.end
