rail excursions of known waveforms: p 0.5 V above VIN for 2 us, 1.25 us of them with VIN on, r 0.3 V for 0.4 us, m 0.2 V above DVDD for 0.3 us before VIN is on, n 0.25 V below ground for 0.5 us, k 0.24 V for 11.7 ns

* stand-ins for the kit's devices, so that the deck runs without the kit
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rds d s 1g
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
rds d s 1g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
rds d s 1g
.ends

* p+ drains in the vin well, riding above VIN
.subckt lifted vin gnd
vp p vin pwl(0 0 4u 0 4.001u 0.5 6u 0.5 6.001u 0)
xmp p gnd vin vin sg13_hv_pmos
vr r vin pwl(0 0 8u 0 8.001u 0.3 8.4u 0.3 8.401u 0)
xmr r gnd vin vin sg13_hv_pmos
.ends

.subckt cell vin dvdd gnd
xlifted vin gnd lifted

* a pmos gate 1 V above VIN throughout, which forms no junction with its well
vg g vin 1
xmg gnd g vin vin sg13_hv_pmos

* p+ drain in the dvdd well
vm m dvdd pwl(0 0 2u 0 2.001u 0.2 2.3u 0.2 2.301u 0)
xmm m gnd dvdd dvdd sg13_lv_pmos

* n+ drains in the substrate, k with a kick that a single time point resolves
vn n gnd pwl(0 0 7u 0 7.001u -0.25 7.5u -0.25 7.501u 0)
xmn n gnd gnd gnd sg13_hv_nmos
vk k gnd pwl(0 0 9u 0 9.01u -0.24 9.02u 0)
xmk k gnd gnd gnd sg13_hv_nmos
.ends

* VIN reaches 2.85 V, 95% of its final 3 V, at 4.75 us
vvin vin 0 pwl(0 0 5u 3)
vdvdd dvdd 0 1.2
xtop vin dvdd 0 cell

.control
tran 1n 10u
.endc
.include $ROOT/benches/include/rails.spice
.end
