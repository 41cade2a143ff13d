* vin_ok pulse stretcher

.subckt vin_ok_stretch vin gnd vin_ok_hv vin_ok_st_hv

* latch, set while vin_ok_hv is low
xn_set1 latch vin_ok_hv set_stack gnd sg13_hv_nmos w=1u l=0.45u ng=1
xn_set2 set_stack latch_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_set1 latch vin_ok_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xp_set2 latch latch_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_clear1 latch_b reset_b clear_stack gnd sg13_hv_nmos w=1u l=0.45u ng=1
xn_clear2 clear_stack latch gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_clear1 latch_b reset_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xp_clear2 latch_b latch vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xcw_latch latch gnd cparasitic c=5f
xcw_latch_b latch_b gnd cparasitic c=5f

* timer
* the sink is a resistor, not a copy of the bias, so that the timer also runs while the bias is off. a low
* of vin_ok_hv at power-up or in sleep has then run out before the bias returns, and neither the first
* calibration nor a wake waits for it. the latch drives the resistor's lower end, to ground while the timer
* runs and to vin while the latch is clear, so no current flows while the timer is reset or once it has run
* down
* 1.23 Mohm into 1.95 pF, so that the run time follows the passives and not vin
xr_sink timer sink gnd rppd w=0.5u l=63u b=37
xn_run sink latch gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_idle sink latch vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xc_timer timer gnd cap_cmim w=36u l=36u
xcw_timer timer gnd cparasitic c=5f
xcw_sink sink gnd cparasitic c=5f

* recharge once the latch has cleared
* the weak nmos gives this inverter a high threshold, so that the timer runs on, and the reset holds,
* until the latch has flipped. recharged from the latch itself, the slow crossing of the done threshold
* could end the reset early and leave the latch half way at ss, -40 C and 2.5 V
xn_arm arm_b latch_b gnd gnd sg13_hv_nmos w=0.3u l=4u ng=1
xp_arm arm_b latch_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xp_rearm timer arm_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xcw_arm_b arm_b gnd cparasitic c=2f

* reset once the timer has run out and vin_ok_hv is high
* the pmos width sets the threshold where the run time changes least over the corners
xn_done timer_b timer gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xp_done timer_b timer vin vin sg13_hv_pmos w=1u l=1u ng=1
xn_reset1 reset_b timer_b reset_stack gnd sg13_hv_nmos w=1u l=0.45u ng=1
xn_reset2 reset_stack vin_ok_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_reset1 reset_b timer_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xp_reset2 reset_b vin_ok_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xcw_timer_b timer_b gnd cparasitic c=2f
xcw_reset_b reset_b gnd cparasitic c=2f

* output, vin_ok_hv while the latch is clear
xn_out1 out_b vin_ok_hv out_stack gnd sg13_hv_nmos w=1u l=0.45u ng=1
xn_out2 out_stack latch_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_out1 out_b vin_ok_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xp_out2 out_b latch_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_out3 vin_ok_st_hv out_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_out3 vin_ok_st_hv out_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xcw_out_b out_b gnd cparasitic c=2f

.ends vin_ok_stretch
