.subckt level_down dvdd gnd in_hv out

* input inverter
* thick-oxide gates take the full vin swing from a dvdd supply
xm1p mid in_hv dvdd dvdd sg13_hv_pmos w=4u l=0.45u ng=1
xm1n mid in_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* output inverter
xm2p out mid dvdd dvdd sg13_hv_pmos w=4u l=0.45u ng=1
xm2n out mid gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* wire loads
xcw1 mid gnd cparasitic c=2f
xcw2 out gnd cparasitic c=5f

.ends
