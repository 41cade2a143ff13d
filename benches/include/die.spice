* whole analog circuit as one die, logic pins from the bench
* pheldo is the first instance, as in the whole-circuit fixture, so that a seed draws the same mismatch here
.include $ROOT/analog/pheldo.spice

* supplies and references behind their source impedances
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref vin iref 5u
rirefs vin iref 10meg

xdut vin 0 dvdd vref iref vout bias_en hold strobe equalize cmp vin_ok
+ code5 code4 code3 code2 code1 code0 pheldo

* logic pins through the kit's buffers on dvdd
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vbias_en bias_en_d 0 {dvdd}
vhold hold_d 0 {dvdd*hold}
vstrobe strobe_d 0 0
vequalize equalize_d 0 0
vc5 c5d 0 {dvdd*bit5}
vc4 c4d 0 {dvdd*bit4}
vc3 c3d 0 {dvdd*bit3}
vc2 c2d 0 {dvdd*bit2}
vc1 c1d 0 {dvdd*bit1}
vc0 c0d 0 {dvdd*bit0}
xb_bias_en bias_en bias_en_d dvdd 0 sg13g2_buf_1
xb_hold hold hold_d dvdd 0 sg13g2_buf_1
xb_strobe strobe strobe_d dvdd 0 sg13g2_buf_1
xb_equalize equalize equalize_d dvdd 0 sg13g2_buf_1
xb5 code5 c5d dvdd 0 sg13g2_buf_1
xb4 code4 c4d dvdd 0 sg13g2_buf_1
xb3 code3 c3d dvdd 0 sg13g2_buf_1
xb2 code2 c2d dvdd 0 sg13g2_buf_1
xb1 code1 c1d dvdd 0 sg13g2_buf_1
xb0 code0 c0d dvdd 0 sg13g2_buf_1

* 100 pF on-chip load and the bench load
.include $ROOT/benches/include/load.spice
xcl vout 0 load_capacitor
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.1)

* starting guess: the loop as in the loop fixture, and every latch in the state that its inputs force
.nodeset v(vout)={1.2*(1-hold)} v(xdut.fb)=1.2 v(xdut.diode)={vdd-1.25} v(xdut.out)={vdd-0.9-0.35*hold}
.nodeset v(xdut.gate)={vdd-0.9+hold*0.9}
.nodeset v(xdut.i_tail)=0.71 v(xdut.i_dac)=0.63 v(xdut.i_mon)=0.79 v(iref)=1.0
.nodeset v(xdut.xupb.node_a)={vdd} v(xdut.xupb.node_b)=0
.nodeset v(xdut.xuph.node_a)={vdd*(1-hold)} v(xdut.xuph.node_b)={vdd*hold}
.nodeset v(xdut.xups.node_a)=0 v(xdut.xups.node_b)={vdd}
.nodeset v(xdut.xupe.node_a)=0 v(xdut.xupe.node_b)={vdd}
.nodeset v(xdut.vin_ok_hv)={vdd} v(xdut.xmon.out_b)=0 v(xdut.xmon.decision)={vdd}
.nodeset v(xdut.vin_low_rc)=0 v(xdut.vin_low_n)={vdd} v(xdut.vin_low_hv)=0
.nodeset v(xdut.hold_hv_b)={vdd*(1-hold)} v(xdut.hold_hv)={vdd*hold}
.nodeset v(xdut.strobe_hv)=0 v(xdut.xcmp.strobe_b)={vdd}
.nodeset v(xdut.xcmp.hold_b)={vdd}
