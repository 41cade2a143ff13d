PHELDO pass_stage dropout at 10 mA with the gate held low

* supply at the corner, bias on, output switch off
vin vin 0 {vdd}
vbias bias_on_hv 0 {vdd}
vhold hold_hv 0 0

* gate and amplifier output held at 1.0 V, which the amplifier reaches at every corner
vgate gate 0 1.0

* buffer currents as the bias block gives them
isink vin i_sink 4u
icascode vin i_cascode 1u

xdut vin 0 gate vout hold_hv bias_on_hv gate i_sink i_cascode pass_stage
iload vout 0 10m

.nodeset v(vout)={vdd-0.2}

.control
set num_threads=1
op
let dropout = (v(vin) - v(vout))*1000
echo "dropout_mv = $&dropout"
.endc
.end
