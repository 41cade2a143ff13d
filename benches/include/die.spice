* whole analog circuit as one die, logic pins from the bench
* pheldo is the first instance, as in the whole-circuit fixture, so that a seed draws the same mismatch here
.include $ROOT/analog/pheldo.spice

* supplies and references
* ramped from the all-zero state of a transient with uic
vin vin 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd dvdd_src 0 dc {dvdd} pwl(0 0 0.2u {dvdd})
rdvdd dvdd_src dvdd 0.5
* the rail's decoupling: with none, the release of hold stopped the transient with a too small timestep at dvdd
* on several dies (tt seeds 1, 2 and 7 and ff seeds 10 and 18 with the cascode compensation), and 2 pF was not
* enough at ff, -40 C and 3.6 V
cdvdd dvdd 0 50p
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref vin iref 5u
rirefs vin iref 10meg

xdut vin 0 dvdd vref iref vout bias_en hold strobe equalize pd cmp vin_ok dvdd_lost
+ code5 code4 code3 code2 code1 code0 pheldo

* logic pins through the kit's buffers on dvdd
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vbias_en bias_en_d 0 {dvdd}
* in the transient the regulator starts in hold, as after enable, and hold is released at 4 us
vhold hold_d 0 dc {dvdd*hold} pwl(0 {dvdd} 4u {dvdd} 4.01u {dvdd*hold})
vstrobe strobe_d 0 0
vequalize equalize_d 0 dc 0 pwl(0 0)
vpd pd_d 0 0
* in the transient the code steps through 0, each bit alone and 63, 1.2 us a code after 8 us at code 0, which
* the start-up from zero supplies needs at -40 C
vc5 c5d 0 dc {dvdd*bit5} pwl(0 0 14.00u 0 14.01u {dvdd})
vc4 c4d 0 dc {dvdd*bit4} pwl(0 0 12.80u 0 12.81u {dvdd} 14.00u {dvdd} 14.01u 0 15.20u 0 15.21u {dvdd})
vc3 c3d 0 dc {dvdd*bit3} pwl(0 0 11.60u 0 11.61u {dvdd} 12.80u {dvdd} 12.81u 0 15.20u 0 15.21u {dvdd})
vc2 c2d 0 dc {dvdd*bit2} pwl(0 0 10.40u 0 10.41u {dvdd} 11.60u {dvdd} 11.61u 0 15.20u 0 15.21u {dvdd})
vc1 c1d 0 dc {dvdd*bit1} pwl(0 0 9.20u 0 9.21u {dvdd} 10.40u {dvdd} 10.41u 0 15.20u 0 15.21u {dvdd})
vc0 c0d 0 dc {dvdd*bit0} pwl(0 0 8.00u 0 8.01u {dvdd} 9.20u {dvdd} 9.21u 0 15.20u 0 15.21u {dvdd})
xb_bias_en bias_en bias_en_d dvdd 0 sg13g2_buf_1
xb_hold hold hold_d dvdd 0 sg13g2_buf_1
xb_strobe strobe strobe_d dvdd 0 sg13g2_buf_1
xb_equalize equalize equalize_d dvdd 0 sg13g2_buf_1
xb_pd pd pd_d dvdd 0 sg13g2_buf_1
xb5 code5 c5d dvdd 0 sg13g2_buf_1
xb4 code4 c4d dvdd 0 sg13g2_buf_1
xb3 code3 c3d dvdd 0 sg13g2_buf_1
xb2 code2 c2d dvdd 0 sg13g2_buf_1
xb1 code1 c1d dvdd 0 sg13g2_buf_1
xb0 code0 c0d dvdd 0 sg13g2_buf_1

* 100 pF on-chip load and the bench load, which turns smoothly into a source below ground, because a kink at
* 0 V stops the transient from the all-zero state
.include $ROOT/benches/include/load.spice
xcl vout 0 load_capacitor
bload vout 0 i={iload}*tanh(v(vout)/0.1)

* node sets of the loop and of every latch in the state that its inputs force during hold, scaled by hold, for the
* nominal deck's operating points during hold. the offset deck runs with hold at 0 from the all-zero state, where
* they are zero
.nodeset v(xdut.fb)={hold*1.2} v(xdut.diode)={hold*(vdd-1.25)} v(xdut.out)={hold*(vdd-1.25)}
.nodeset v(xdut.gate)={hold*vdd} v(xdut.i_tail)={hold*0.71} v(xdut.i_dac)={hold*0.63} v(xdut.i_mon)={hold*0.79}
.nodeset v(iref)={hold*1.0}
.nodeset v(xdut.xupb.node_a)={hold*vdd} v(xdut.xupb.node_b)=0
.nodeset v(xdut.xuph.node_a)=0 v(xdut.xuph.node_b)={hold*vdd}
.nodeset v(xdut.xups.node_a)=0 v(xdut.xups.node_b)={hold*vdd}
.nodeset v(xdut.xupe.node_a)=0 v(xdut.xupe.node_b)={hold*vdd}
.nodeset v(xdut.xupp.node_a)=0 v(xdut.xupp.node_b)={hold*vdd} v(xdut.bias_on_hv)={hold*vdd}
.nodeset v(xdut.xstretch.latch)=0 v(xdut.xstretch.latch_b)={hold*vdd} v(xdut.xstretch.timer)={hold*vdd}
.nodeset v(xdut.vin_ok_st_hv)={hold*vdd} v(xdut.xdet.timer)={hold*vdd} v(xdut.dvdd_lost_hv)=0
.nodeset v(xdut.vin_ok_hv)={hold*vdd} v(xdut.xmon.out_b)=0 v(xdut.xmon.decision)={hold*vdd}
.nodeset v(xdut.vin_low_rc)=0 v(xdut.vin_low_n)={hold*vdd} v(xdut.vin_low_hv)=0
.nodeset v(xdut.hold_hv_b)=0 v(xdut.hold_hv)={hold*vdd}
.nodeset v(xdut.strobe_hv)=0 v(xdut.xcmp.strobe_b)={hold*vdd} v(xdut.xcmp.hold_b)={hold*vdd}
