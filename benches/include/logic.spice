* pheldo_ctrl cosimulated in Icarus

.subckt logic dvdd gnd clk rst_n en pd skip cmp vin_ok dvdd_lost bias_en hold strobe equalize
+ code5 code4 code3 code2 code1 code0 done

* input loads
xcw_clk clk gnd cparasitic c=5f
xcw_rst_n rst_n gnd cparasitic c=5f
xcw_en en gnd cparasitic c=5f
xcw_pd pd gnd cparasitic c=5f
xcw_skip skip gnd cparasitic c=5f
xcw_cmp cmp gnd cparasitic c=5f
xcw_vin_ok vin_ok gnd cparasitic c=5f
xcw_dvdd_lost dvdd_lost gnd cparasitic c=5f

* input bridges
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(en gnd) %vd(pd gnd) %vd(skip gnd) %vd(cmp gnd) %vd(vin_ok gnd)
+ %vd(dvdd_lost gnd)]
+ [d_clk d_rst_n d_en d_pd d_skip d_cmp d_vin_ok d_dvdd_lost] logic_in

* controller
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pheldo_ctrl.vvp"]
actrl [d_clk d_rst_n d_en d_pd d_skip d_cmp d_vin_ok d_dvdd_lost]
+ [d_bias_en d_hold_n d_strobe d_equalize_n d_code5_n d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ logic_ctrl

* output bridges
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=500p t_fall=500p
aout [d_bias_en d_hold_n d_strobe d_equalize_n d_code5_n d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [a_bias_en a_hold_n a_strobe a_equalize_n a_code5_n a_code4 a_code3 a_code2 a_code1 a_code0 a_done]
+ logic_out

* output drivers
* the bridges hold 0 in the operating point and for the first nanosecond, so
* hold, equalize and code5 come inverted and pass an inverter to read idle
xbuf_bias_en bias_en a_bias_en dvdd gnd sg13g2_buf_1
xinv_hold hold a_hold_n dvdd gnd sg13g2_inv_1
xbuf_strobe strobe a_strobe dvdd gnd sg13g2_buf_1
xinv_equalize equalize a_equalize_n dvdd gnd sg13g2_inv_1
xinv_code5 code5 a_code5_n dvdd gnd sg13g2_inv_1
xbuf_code4 code4 a_code4 dvdd gnd sg13g2_buf_1
xbuf_code3 code3 a_code3 dvdd gnd sg13g2_buf_1
xbuf_code2 code2 a_code2 dvdd gnd sg13g2_buf_1
xbuf_code1 code1 a_code1 dvdd gnd sg13g2_buf_1
xbuf_code0 code0 a_code0 dvdd gnd sg13g2_buf_1
xbuf_done done a_done dvdd gnd sg13g2_buf_1

.ends logic

* ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are in it, which doubles the time points;
* the default of 7 is kept, and the figures of a calibration run did not move with it
.control
set xtrtol=7
.endc
