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

* wire loads
xc1 out gnd cparasitic c=30f
xc2 diode gnd cparasitic c=20f
xc3 tail gnd cparasitic c=10f
xc4 i_tail gnd cparasitic c=10f
.ends error_amp
