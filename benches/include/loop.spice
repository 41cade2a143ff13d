* closed-loop fixture of bias, ea_core, cal_switches and pass_stage, code from the bench

* supplies and references behind their source impedances
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref vin iref 5u
rirefs vin iref 10meg

* bias on, hold from the parameter hold, no equalize
vhold hold_hv 0 {hold*vdd}
vholdb hold_hv_b 0 {(1 - hold)*vdd}
vcentre centre 0 {hold*dvdd}
xbias vin 0 iref vin i_tail i_dac i_mon i_sink i_cascode out bias
xmonload i_mon i_mon 0 0 sg13_hv_nmos w=1u l=4u
xcore vin 0 vref fb out diode i_tail i_dac centre c5 c4 c3 c2 c1 c0 ea_core
xsw vin 0 vref vsense fb out gate hold_hv hold_hv_b diode 0 vin cal_switches
xpass vin 0 gate vout hold_hv vin out i_sink i_cascode pass_stage

* loop probe, shorted unless a bench drives it
vprobe vout vsense dc 0 ac 0
iprobe 0 vout dc 0 ac 0

* 100 pF on-chip load and a current sink that cannot pull below ground
.include $ROOT/benches/include/load.spice
xcl vout 0 load_capacitor
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.1)

* code pins through the kit's buffers on dvdd
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vc5 c5d 0 {dvdd*bit5}
vc4 c4d 0 {dvdd*bit4}
vc3 c3d 0 {dvdd*bit3}
vc2 c2d 0 {dvdd*bit2}
vc1 c1d 0 {dvdd*bit1}
vc0 c0d 0 {dvdd*bit0}
xb5 c5 c5d dvdd 0 sg13g2_buf_1
xb4 c4 c4d dvdd 0 sg13g2_buf_1
xb3 c3 c3d dvdd 0 sg13g2_buf_1
xb2 c2 c2d dvdd 0 sg13g2_buf_1
xb1 c1 c1d dvdd 0 sg13g2_buf_1
xb0 c0 c0d dvdd 0 sg13g2_buf_1

* starting guess of the loop, released after the first iterations: without it every op took about 700
* iterations of gmin stepping
.nodeset v(vout)=1.2 v(fb)=1.2 v(diode)={vdd-1.25} v(out)={vdd-1.25} v(gate)={vdd-0.83}
.nodeset v(i_tail)=0.71 v(i_dac)=0.63 v(i_mon)=0.79 v(iref)=1.0
