* pass device with Miller compensation
.subckt pass_stage vin gnd gate vout

* 10 mA at 2.5 V, ss, -40 C with 1.4 V of gate drive
xmp vout gate vin vin sg13_hv_pmos w=600u l=0.5u ng=60

* Miller capacitor, about 5.4 pF, and its nulling resistor, about 8 kohm
xrz gate zc gnd rppd w=1u l=30u
xcc zc vout cap_cmim w=60u l=60u

* wire loads
xcw1 gate gnd cparasitic c=100f
xcw2 vout gnd cparasitic c=200f
.ends pass_stage
