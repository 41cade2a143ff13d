* calibration switches
.subckt cal_switches vin gnd vref vout fb out gate hold_hv hold_hv_b diode equalize_hv equalize_hv_b

* feedback input from vout in regulation, from vref in hold
xsfb vout hold_hv_b fb gnd sg13_hv_nmos w=4u l=0.45u ng=1
xsref vref hold_hv fb gnd sg13_hv_nmos w=4u l=0.45u ng=1

* amplifier to pass gate, low resistance against the gate capacitance
xtgn out hold_hv_b gate gnd sg13_hv_nmos w=20u l=0.45u ng=2
xtgp out hold_hv gate vin sg13_hv_pmos w=40u l=0.45u ng=4

* pass gate to vin in hold
xpull gate hold_hv_b vin vin sg13_hv_pmos w=10u l=0.45u ng=1

* output to diode node at the start of each trial, small to limit charge injection
xeqn out equalize_hv diode gnd sg13_hv_nmos w=1u l=0.45u ng=1
xeqp out equalize_hv_b diode vin sg13_hv_pmos w=2u l=0.45u ng=1

* wire loads
xcw1 fb gnd cparasitic c=20f
xcw2 gate gnd cparasitic c=50f
.ends cal_switches
