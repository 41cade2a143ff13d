* extracted stand-in for the pair cell of max_hv_devices.spice, with an inner net that the schematic lacks
.subckt pair m n
X0 m n inner_net m sg13_hv_pmos w=1u l=1u
X1 inner_net n m m sg13_hv_pmos w=1u l=1u
.ends
