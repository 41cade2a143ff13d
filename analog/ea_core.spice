* error amplifier with its trim DAC, the drawn core
.include error_amp.spice
.include trim_dac.spice

.subckt ea_core vin gnd ref fb out diode i_tail i_dac centre code5 code4 code3 code2 code1 code0
xamp vin gnd ref fb out diode src_out src_diode i_tail error_amp

* half scale from the diode side, the code from the output side
xdac gnd i_dac src_diode src_out centre code5 code4 code3 code2 code1 code0 trim_dac
.ends ea_core
