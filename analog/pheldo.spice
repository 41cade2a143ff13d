* PHELDO analog top
.subckt pheldo vin gnd dvdd vref iref vout bias_en hold strobe equalize pd cmp vin_ok dvdd_lost
+ code5 code4 code3 code2 code1 code0

* bias and supply monitor
xbias vin gnd iref bias_on_hv i_tail i_dac i_mon i_sink i_cascode out bias
xmon vin gnd vref i_mon pd_hv vin_ok_hv vin_monitor

* regulator
xcore vin gnd vref fb out diode i_tail i_dac hold code5 code4 code3 code2 code1 code0 ea_core
xsw vin gnd vref vout fb out gate hold_hv hold_hv_b diode equalize_hv equalize_hv_b cal_switches
xpass vin gnd gate vout hold_hv bias_on_hv out i_sink i_cascode pass_stage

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

* hold from the logic, from a low vin or from a lost dvdd (its input follows below)
* a falling vin_ok_hv holds the pass gate at once, because the loop loses its headroom near the monitor's
* trip and the logic, behind its synchroniser, asserts hold only two to three clock cycles later
* the release is slow (1 to 6 us through the long pull-down into 1.35 pF), so that on a short dip the
* logic's own hold arrives before the monitor lets go and the loop never runs while VIN is still rising
* the set pmos is long so that the capacitor charges over tens of ns: with l = 0.45 um the step at the monitor's
* trip stopped brownout, brownout_short and a dip_in_search phase with a too small timestep at tt
xlowp vin_low_rc vin_ok_hv vin vin sg13_hv_pmos w=1u l=2u ng=1
xlown vin_low_rc vin_ok_hv gnd gnd sg13_hv_nmos w=0.3u l=120u ng=1
xlowc vin_low_rc gnd cap_cmim w=30u l=30u
xlowbp vin_low_n vin_low_rc vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xlowbn vin_low_n vin_low_rc gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xlowop vin_low_hv vin_low_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xlowon vin_low_hv vin_low_n gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xholdbp1 hold_b_stack1 logic_hold_hv vin vin sg13_hv_pmos w=6u l=0.45u ng=1
xholdbp2 hold_b_stack2 vin_low_hv hold_b_stack1 vin sg13_hv_pmos w=6u l=0.45u ng=1
xholdbn1 hold_hv_b logic_hold_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xholdbn2 hold_hv_b vin_low_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* hold_hv follows hold_hv_b, so that on release the pull-up lets go before the transmission gate's pmos
* closes. in the other order the pull-up drives the amplifier output towards VIN through that pmos
xholdp hold_hv hold_hv_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xholdn hold_hv hold_hv_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* back to dvdd
xdnc dvdd gnd decision_hv cmp level_down
* the logic reads the stretched vin_ok, so that a trip shorter than a clock period is never missed
xdnv dvdd gnd vin_ok_st_hv vin_ok level_down

* wire loads
xcw1 vref gnd cparasitic c=50f
xcw2 hold_hv gnd cparasitic c=20f
xcw3 hold_hv_b gnd cparasitic c=20f
xcw4 vin_ok_hv gnd cparasitic c=10f
xcw5 vin_ok_st_hv gnd cparasitic c=10f
xcw6 dvdd_lost_hv gnd cparasitic c=20f
xcw7 bias_on_hv gnd cparasitic c=20f
xcw8 pd_hv gnd cparasitic c=10f

* power-down mode
* placed after every earlier device, so that a mismatch seed draws the same values for those as before
xstretch vin gnd vin_ok_hv vin_ok_st_hv vin_ok_stretch
xdet vin gnd dvdd dvdd_lost_hv dvdd_detector
xdnd dvdd gnd dvdd_lost_hv dvdd_lost level_down

* pd opens the monitor's divider ahead of the logic's synchroniser, so that the tap gets a head start at a wake
xupp vin dvdd gnd pd pd_hv pd_hv_b level_up

* bias on from the logic, and off at once when dvdd is lost
xbonp1 bias_on_stack bias_en_hv_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xbonp2 bias_on_hv dvdd_lost_hv bias_on_stack vin sg13_hv_pmos w=2u l=0.45u ng=1
xbonn1 bias_on_hv bias_en_hv_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xbonn2 bias_on_hv dvdd_lost_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* third input of the hold nor, a lost dvdd
xholdbp3 hold_hv_b dvdd_lost_hv hold_b_stack2 vin sg13_hv_pmos w=6u l=0.45u ng=1
xholdbn3 hold_hv_b dvdd_lost_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* while the logic holds, the slow release of the monitor's hold is bypassed, because the logic's hold already
* covers the dip and every wake would otherwise wait up to 6 us for it after the monitor starts
xlowfn1 vin_low_rc vin_ok_hv vin_low_fast gnd sg13_hv_nmos w=1u l=0.45u ng=1
xlowfn2 vin_low_fast logic_hold_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
.ends pheldo
