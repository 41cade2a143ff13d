PHELDO ea_core trim step, the amplifier as a unity-gain follower with the code from the bench
.param code=32 hold=0
.include $ROOT/analog/bias.spice

* supplies and references behind their source impedances
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref vin iref 5u
rirefs vin iref 10meg
vcentre centre 0 {hold*dvdd}

* output fed back to the output-side input, loaded by the comparator's input
xbias vin 0 iref vin i_tail i_dac i_mon i_sink i_cascode i_balance bias
* compensation buffer's lines, unused here
xsinkload i_sink i_sink 0 0 sg13_hv_nmos w=8u l=8u ng=2
xcascodeload i_cascode i_cascode 0 0 sg13_hv_nmos w=1u l=10u ng=1
xbalanceload i_balance i_balance 0 0 sg13_hv_nmos w=16u l=8u ng=4
xmonload i_mon i_mon 0 0 sg13_hv_nmos w=1u l=4u
xcore vin 0 out vref out diode i_tail i_dac centre c5 c4 c3 c2 c1 c0 ea_core
xcl out 0 cap_cmim w=10u l=10u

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

.nodeset v(out)=1.2 v(diode)={vdd-1.25} v(i_tail)=0.71 v(i_dac)=0.63 v(iref)=1.0

.control
set num_threads=1
option method=gear reltol=1e-4 klu

alterparam code=0
reset
op
let low = v(out)*1000
alterparam code=63
reset
op
let high = v(out)*1000

let low = op1.low
let lsb = abs(high - low)/63
echo "lsb_mv = $&lsb"
.endc
.end
