* PHELDO analog top
.subckt pheldo vin gnd dvdd vref iref vout bias_en hold strobe equalize cmp vin_ok
+ code5 code4 code3 code2 code1 code0

* bias and supply monitor
xbias vin gnd iref bias_en_hv i_tail i_dac i_mon bias
xmon vin gnd vref i_mon vin_ok_hv vin_monitor

* regulator
xcore vin gnd vref fb out diode i_tail i_dac hold code5 code4 code3 code2 code1 code0 ea_core
xsw vin gnd vref vout fb out gate hold_hv hold_hv_b diode equalize_hv equalize_hv_b cal_switches
xpass vin gnd gate vout pass_stage

* calibration comparator, amplifier output against the diode node
xcmp vin gnd strobe_hv out diode decision_hv comparator

* into the vin domain
* hold enters inverted, so that the shifter's state with dvdd absent is hold asserted
xinvp hold_n hold dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn hold_n hold gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xupb vin dvdd gnd bias_en bias_en_hv bias_en_hv_b level_up
xuph vin dvdd gnd hold_n logic_hold_hv_b logic_hold_hv level_up
xups vin dvdd gnd strobe strobe_hv strobe_hv_b level_up
xupe vin dvdd gnd equalize equalize_hv equalize_hv_b level_up

* hold from the logic or from a low vin
* a falling vin_ok_hv holds the pass gate at once, because the loop loses its headroom near the monitor's
* trip and the logic, behind its synchroniser, asserts hold only two to three clock cycles later
* the release is slow (1 to 6 us through the long pull-down into 1.35 pF), so that on a short dip the
* logic's own hold arrives before the monitor lets go and the loop never runs while VIN is still rising
xlowp vin_low_rc vin_ok_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xlown vin_low_rc vin_ok_hv gnd gnd sg13_hv_nmos w=0.3u l=120u ng=1
xlowc vin_low_rc gnd cap_cmim w=30u l=30u
xlowbp vin_low_n vin_low_rc vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xlowbn vin_low_n vin_low_rc gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xlowop vin_low_hv vin_low_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xlowon vin_low_hv vin_low_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xholdbp1 hold_b_stack logic_hold_hv vin vin sg13_hv_pmos w=4u l=0.45u ng=1
xholdbp2 hold_hv_b vin_low_hv hold_b_stack vin sg13_hv_pmos w=4u l=0.45u ng=1
xholdbn1 hold_hv_b logic_hold_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xholdbn2 hold_hv_b vin_low_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* hold_hv follows hold_hv_b, so that on release the pull-up lets go before the transmission gate's pmos
* closes. in the other order the pull-up drives the amplifier output towards VIN through that pmos
xholdp hold_hv hold_hv_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xholdn hold_hv hold_hv_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* back to dvdd
xdnc dvdd gnd decision_hv cmp level_down
xdnv dvdd gnd vin_ok_hv vin_ok level_down

* wire loads
xcw1 vref gnd cparasitic c=50f
xcw2 hold_hv gnd cparasitic c=20f
xcw3 hold_hv_b gnd cparasitic c=20f
xcw4 vin_ok_hv gnd cparasitic c=10f
.ends pheldo
