* three fingers of one device, one of them with drain and source the other way round, and a single device
.subckt block vin gate vout bias gnd
X0 vin gate vout vin sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X1 vout gate vin vin sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=0.5u pre_layout=0
X2 vin gate vout vin sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X3 bias bias gnd gnd sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=4u pre_layout=0
X4 vout gnd cap_cmim l=10u w=10u
Cw0 gate vout 1e-15
.ends
