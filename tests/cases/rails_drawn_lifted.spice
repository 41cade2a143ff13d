* extracted stand-in for the lifted cell of rails_known.spice, with a floating net that only parasitics reach
.subckt lifted vin gnd
vp p vin pwl(0 0 4u 0 4.001u 0.5 6u 0.5 6.001u 0)
X0 p gnd vin vin sg13_hv_pmos w=1u l=1u
vr r vin pwl(0 0 8u 0 8.001u 0.3 8.4u 0.3 8.401u 0)
X1 r gnd vin vin sg13_hv_pmos w=1u l=1u
Cw0 floating_net gnd 1f
Rfloat0 floating_net 0 1e15
.ends
