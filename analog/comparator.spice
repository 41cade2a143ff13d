.subckt comparator vin gnd strobe_hv inp inn decision_hv

* strobe inverter
xms_p strobe_b strobe_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xms_n strobe_b strobe_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* tail switch
xmt tail strobe_b vin vin sg13_hv_pmos w=4u l=0.45u ng=2

* input pair
xm1 x1 inp tail vin sg13_hv_pmos w=4u l=0.5u ng=2
xm2 x2 inn tail vin sg13_hv_pmos w=4u l=0.5u ng=2

* regenerative latch
xm3 o1 o2 x1 vin sg13_hv_pmos w=2u l=0.45u ng=1
xm4 o2 o1 x2 vin sg13_hv_pmos w=2u l=0.45u ng=1
xm5 o1 o2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xm6 o2 o1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* reset to ground
xmr1 x1 strobe_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xmr2 x2 strobe_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xmr3 o1 strobe_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xmr4 o2 strobe_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1

* output inverters
* the weak pull-downs put the trip point well above the common-mode rise of o1 and o2 before regeneration, so the sr latch never sees both inputs active
xmi1p set_b o2 vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xmi1n set_b o2 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xmi2p reset_b o1 vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xmi2n reset_b o1 gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1

* nand sr latch
xml1p decision_hv set_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xml2p decision_hv hold_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xml1n decision_hv set_b mid1 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xml2n mid1 hold_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xml3p hold_b reset_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xml4p hold_b decision_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xml3n hold_b reset_b mid2 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xml4n mid2 decision_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* dummies at the ends of the input pair's row
xmd1 vin vin vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmd2 vin vin vin vin sg13_hv_pmos w=2u l=0.5u ng=1

.ends
