* 5T error amplifier with rppd-degenerated PMOS load
.subckt error_amp vin gnd ref fb out diode src_out src_diode i_tail

* tail mirror, 1:6 from the bias current
xmd i_tail i_tail gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xmt tail i_tail gnd gnd sg13_hv_nmos w=48u l=1u ng=6

* input pair, 100 um2 each for about 1 mV of offset sigma
xm1 diode fb tail gnd sg13_hv_nmos w=20u l=5u ng=2
xm2 out ref tail gnd sg13_hv_nmos w=20u l=5u ng=2

* degenerated load, about 0.3 V across each resistor
xr3 vin src_diode gnd rppd w=0.5u l=38u
xr4 vin src_out gnd rppd w=0.5u l=38u
xm3 diode diode src_diode vin sg13_hv_pmos w=40u l=1u ng=4
xm4 out diode src_out vin sg13_hv_pmos w=40u l=1u ng=4

* dummies at the ends of the drawn rows
xdq0 gnd gnd gnd gnd sg13_hv_nmos w=10u l=5u ng=1
xdq1 gnd gnd gnd gnd sg13_hv_nmos w=10u l=5u ng=1
xdq2 gnd gnd gnd gnd sg13_hv_nmos w=10u l=5u ng=1
xdq3 gnd gnd gnd gnd sg13_hv_nmos w=10u l=5u ng=1
xdt0 gnd gnd gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xdt1 gnd gnd gnd gnd sg13_hv_nmos w=8u l=1u ng=1
xdp0 vin vin vin vin sg13_hv_pmos w=10u l=1u ng=1
xdp1 vin vin vin vin sg13_hv_pmos w=10u l=1u ng=1
xdr0 vin vin gnd rppd w=0.5u l=19u
xdr1 vin vin gnd rppd w=0.5u l=19u
.ends error_amp
