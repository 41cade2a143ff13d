* supply monitor

.subckt vin_monitor vin gnd vref i_mon pd_hv vin_ok_hv

* divider, 22 kohm per 42.5 um segment
* about 2 uA at 3.3 V, so that the tap settles within about 2.5 us at a wake
* the string is opened at its top in sleep by xs_top below, so the tap rests at ground and every early reading
* after a wake is a low. the compensation capacitors stay on the tap for the same reason
xr_top string tap gnd rppd w=0.5u l=42.5u b=37
xr_bottom tap hyst gnd rppd w=0.5u l=42.5u b=41
xr_hyst hyst gnd gnd rppd w=0.5u l=42.5u b=2
xcw_tap tap gnd cparasitic c=20f
xcw_string string gnd cparasitic c=5f

* hysteresis
xn_hyst hyst out_b gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1

* divider compensation
* the top capacitor is a little larger than the resistor ratio asks for, so the tap
* leads a fast VIN ramp and makes up for the comparator delay
xc_top vin tap cap_cmim w=28u l=28u
xc_bottom tap gnd cap_cmim w=22u l=22u

* bias
xn_mon i_mon i_mon gnd gnd sg13_hv_nmos w=2u l=8u ng=1
xn_tail tail i_mon gnd gnd sg13_hv_nmos w=3u l=8u ng=1
xn_gain_bias pbias i_mon gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1
xp_gain_bias pbias pbias vin vin sg13_hv_pmos w=0.5u l=2u ng=1
xcw_mon i_mon gnd cparasitic c=10f
xcw_pbias pbias gnd cparasitic c=5f

* input stage
xn_sense first tap tail gnd sg13_hv_nmos w=4u l=2u ng=1
xn_ref mirror vref tail gnd sg13_hv_nmos w=4u l=2u ng=1
xp_mirror mirror mirror vin vin sg13_hv_pmos w=1u l=2u ng=1
xp_load first mirror vin vin sg13_hv_pmos w=1u l=2u ng=1
xcw_tail tail gnd cparasitic c=5f
xcw_mirror mirror gnd cparasitic c=5f
xcw_first first gnd cparasitic c=5f

* gain stage
* the pull-up is fed from i_mon and the pull-down is gated by vref, so the decision
* node stays low whenever i_mon is absent. the reservoir capacitor lets the decision
* node rise without waiting for the 0.4 uA source
xp_gain_source gain_source pbias vin vin sg13_hv_pmos w=2u l=2u ng=1
xp_gain decision first gain_source vin sg13_hv_pmos w=0.5u l=0.45u ng=1
xc_reservoir vin gain_source cap_cmim w=5u l=5u
xn_pull decision vref gnd gnd sg13_hv_nmos w=0.5u l=60u ng=1
xcw_decision decision gnd cparasitic c=5f

* output
xn_inv1 out_b decision gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_inv1 out_b decision vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_inv2 vin_ok_hv out_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_inv2 vin_ok_hv out_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1

* divider switch, last so that a mismatch seed draws the same values for the devices above as before
xs_top string pd_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1

.ends vin_monitor
