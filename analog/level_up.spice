.subckt level_up vin dvdd gnd in out_hv out_hv_b

* input inverter
xmip in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xmin in_b in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* pull-downs
xmn1 node_b in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xmn2 node_a in_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1

* cross-coupled loads
xmp1 node_a node_b vin vin sg13_hv_pmos w=0.5u l=1u ng=1
xmp2 node_b node_a vin vin sg13_hv_pmos w=0.5u l=1u ng=1

* default state
* with dvdd absent the gated pull-up holds node_b high, and the two capacitors tip the latch the same way while vin is still below a threshold. with dvdd present the diode above the pull-up limits its current to tens of nanoamperes while in is high.
xmw1 weak weak vin vin sg13_hv_pmos w=0.3u l=10u ng=1
xmw2 node_b dvdd weak vin sg13_hv_pmos w=0.3u l=10u ng=1
xmd node_a node_b gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1
xcb node_b vin cap_cmim w=3u l=3u
xca node_a gnd cap_cmim w=3u l=3u

* output buffers
xmo1p out_hv node_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xmo1n out_hv node_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmo2p out_hv_b node_a vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xmo2n out_hv_b node_a gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
xcw1 node_a gnd cparasitic c=2f
xcw2 node_b gnd cparasitic c=2f
xcw3 out_hv gnd cparasitic c=5f
xcw4 out_hv_b gnd cparasitic c=5f

.ends
