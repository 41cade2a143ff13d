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
* the sink is a long device on vin rather than a copy of the bias, so that the timer also runs while the
* bias is off. a low of vin_ok_hv at power-up or in sleep has then run out before the bias returns, and
* neither the first calibration nor a wake waits for it. the latch switches the sink, so no current flows
* while the timer is reset or once it has run down
xp_rearm timer latch vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_run timer latch sink gnd sg13_hv_nmos w=1u l=0.45u ng=1
xn_sink sink vin gnd gnd sg13_hv_nmos w=0.3u l=120u ng=1
xc_timer timer gnd cap_cmim w=26u l=26u
xcw_timer timer gnd cparasitic c=5f
* the sink node carries 10 fF, because with less ngspice's klu solver stopped on a too small timestep
* as the latch cleared
xcw_sink sink gnd cparasitic c=10f

* reset once the timer has run out and vin_ok_hv is high
* the strong pmos sets the threshold where the run time changes least over the corners
xn_done timer_b timer gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1
xp_done timer_b timer vin vin sg13_hv_pmos w=2u l=1u ng=1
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
