* 100 pF on-chip load
* the side is scaled by the kit's capacitance per area, so the load stays at 100 pF at every capacitor corner
.subckt load_capacitor plus minus
xc plus minus cap_cmim w={258u*sqrt(1.5e-15/cap_carea)} l={258u*sqrt(1.5e-15/cap_carea)}
.ends load_capacitor
