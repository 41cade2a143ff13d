* a device line with a parameter that has no value
.subckt block vin gate vout
X0 vin gate vout vin sg13_hv_pmos ad=1p w=10u l
.ends
