* dvdd loss detector

.subckt dvdd_detector vin gnd dvdd dvdd_lost_hv

* sense
* the pull-up is gated by dvdd behind a diode, so it draws under 200 nA while dvdd is present and
* strengthens as dvdd falls
xp_diode weak weak vin vin sg13_hv_pmos w=0.3u l=4u ng=1
xp_pull sense dvdd weak vin sg13_hv_pmos w=0.3u l=4u ng=1
xn_sense sense dvdd gnd gnd sg13_hv_nmos w=1u l=5u ng=1
xcw_weak weak gnd cparasitic c=2f

* power-up
* the pull-up conducts only above two pmos thresholds, so this capacitor lifts the sense node with a
* rising vin while dvdd is absent
xc_start vin sense cap_cmim w=3u l=3u
xcw_sense sense gnd cparasitic c=5f

* sense buffer
* the first inverter has a low threshold for a fast set, and its weak pmos draws next to nothing while
* the sense node rests a little below vin
xn_buf1 sense_b sense gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_buf1 sense_b sense vin vin sg13_hv_pmos w=0.3u l=2u ng=1
xn_buf2 lost_fast sense_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_buf2 lost_fast sense_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xcw_sense_b sense_b gnd cparasitic c=5f
xcw_lost_fast lost_fast gnd cparasitic c=5f

* release timer
* 1.6 Mohm into 3.6 pF holds the flag 2.7 to 4.2 us after dvdd returns, so that the logic's synchroniser
* sees it. the capacitor goes to vin, so the timer node follows a rising vin and the flag stays low at
* power-up
xn_set timer lost_fast gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xp_release release lost_fast vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xr_release release timer gnd rppd w=0.5u l=85u b=37
xc_release vin timer cap_cmim w=49u l=49u
xcw_timer timer gnd cparasitic c=10f

* output
* long first stage, because the timer node crosses its threshold slowly
xn_out1 timer_b timer gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1
xp_out1 timer_b timer vin vin sg13_hv_pmos w=0.5u l=2u ng=1
xn_out2 timer_buf timer_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_out2 timer_buf timer_b vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xn_out3 dvdd_lost_hv timer_buf gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp_out3 dvdd_lost_hv timer_buf vin vin sg13_hv_pmos w=2u l=0.45u ng=1
xcw_timer_b timer_b gnd cparasitic c=5f
xcw_timer_buf timer_buf gnd cparasitic c=5f

.ends dvdd_detector
