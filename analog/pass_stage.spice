* pass device with Miller compensation
.subckt pass_stage vin gnd gate vout hold_hv

* 10 mA at 2.5 V, ss, -40 C with 1.4 V of gate drive
xmp vout gate vin vin sg13_hv_pmos w=600u l=0.5u ng=60

* miller capacitor, about 5 pF, and its nulling resistor, about 9.4 kohm
* the 0.6 pF across the resistor shorts it again above about 28 MHz, where at 10 mA the loop gain
* would otherwise flatten out and leave only 8 dB of gain margin
xrz gate zc gnd rppd w=1u l=36u
xcc zc vout cap_cmim w=58u l=58u
xcp gate zc cap_cmim w=20u l=20u

* output switch, on whenever the pass gate is held
* it sinks the pass device's leakage at 105 C, which would otherwise charge the load towards VIN in sleep or
* with DVDD absent, and pulls 100 pF to ground within a few microseconds
xsw_out vout hold_hv gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* wire loads
xcw1 gate gnd cparasitic c=100f
xcw2 vout gnd cparasitic c=200f
xcw3 hold_hv gnd cparasitic c=10f
.ends pass_stage
