level shifter block bench

.param tedge=5n
.csparam vddv={vdd}
.csparam dvddv={dvdd}

* supplies, one per block for current readings
vbuf dvdd_buf 0 {dvdd}
vupd dvdd_up 0 {dvdd}
vup vin_up 0 {vdd}
vdn dvdd_dn 0 {dvdd}

* level_up driven through a kit buffer
vstim stim 0 pulse(0 {dvdd} 1u {tedge} {tedge} 2u 4u)
rstim stim stim_r 1k
xbuf in stim_r dvdd_buf 0 sg13g2_buf_1
xup vin_up dvdd_up 0 in out_hv out_hv_b level_up
cout1 out_hv 0 20f
cout2 out_hv_b 0 20f

* level_down driven from a vin-domain pulse
vhv hv_src 0 pulse(0 {vdd} 1u {tedge} {tedge} 2u 4u)
rhv hv_src in_hv 1k
xdn dvdd_dn 0 in_hv out level_down
cout3 out 0 20f

* level_up with dvdd absent and vin ramping
vdef_dvdd dvdd_def 0 0
vdef_vin vin_def 0 pwl(0 0 10u {vdd})
xbuf_def in_def 0 dvdd_def 0 sg13g2_buf_1
xup_def vin_def dvdd_def 0 in_def out_def out_def_b level_up
cout4 out_def 0 20f
cout5 out_def_b 0 20f

.control
set num_threads=1
save in out_hv out_hv_b in_hv out vin_up vin_def out_def out_def_b i(vup) i(vupd) i(vdn)
+ xup.node_a xup.node_b xup.in_b xdn.mid xup_def.node_a xup_def.node_b
tran 0.2n 10u

* delays
let half_up = vddv/2
let half_dn = dvddv/2
meas tran up_rise trig v(in) val=$&half_dn rise=1 targ v(out_hv) val=$&half_up rise=1
meas tran up_fall trig v(in) val=$&half_dn fall=1 targ v(out_hv) val=$&half_up fall=1
meas tran dn_rise trig v(in_hv) val=$&half_up rise=1 targ v(out) val=$&half_dn rise=1
meas tran dn_fall trig v(in_hv) val=$&half_up fall=1 targ v(out) val=$&half_dn fall=1
let up_delay_ns = 1e9*max(up_rise, up_fall)
let down_delay_ns = 1e9*max(dn_rise, dn_fall)

* static currents in both states
meas tran iup_high avg i(vup) from=2.5u to=2.9u
meas tran iupd_high avg i(vupd) from=2.5u to=2.9u
meas tran iup_low avg i(vup) from=4.5u to=4.9u
meas tran iupd_low avg i(vupd) from=4.5u to=4.9u
meas tran idn_high avg i(vdn) from=2.5u to=2.9u
meas tran idn_low avg i(vdn) from=4.5u to=4.9u
let up_high = abs(iup_high) + abs(iupd_high)
let up_low = abs(iup_low) + abs(iupd_low)
let up_iq_na = 1e9*max(up_high, up_low)
let down_iq_na = 1e9*max(abs(idn_high), abs(idn_low))

* settled levels
meas tran up_high_v find v(out_hv) at=2.9u
meas tran up_low_v find v(out_hv) at=4.9u
meas tran down_high_v find v(out) at=2.9u
meas tran down_low_v find v(out) at=4.9u

* default state with dvdd absent
meas tran default_out_hv_v find v(out_def) at=10u
meas tran default_out_hv_b_v find v(out_def_b) at=10u
meas tran default_out_hv_peak_v max v(out_def)
let droop = v(vin_def) - v(out_def_b)
meas tran default_out_hv_b_droop_v max droop from=4u

* device voltage, an upper bound over every probed node
let top = max(max(v(vin_up), v(vin_def)), max(v(out_hv), v(out_hv_b)))
let top = max(top, max(v(xup.node_a), v(xup.node_b)))
let top = max(top, max(v(in_hv), v(xdn.mid)))
let top = max(top, max(v(out_def), v(out_def_b)))
let top = max(top, max(v(xup_def.node_a), v(xup_def.node_b)))
let max_hv_volts = vecmax(top)

echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "up_iq_na = $&up_iq_na"
echo "down_iq_na = $&down_iq_na"
echo "max_hv_volts = $&max_hv_volts"
.endc

.end
