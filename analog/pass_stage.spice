* pass device with cascode compensation
.subckt pass_stage vin gnd gate vout hold_hv bias_on_hv out i_sink i_cascode

* 10 mA at 2.5 V, ss, -40 C with 1.4 V of gate drive
xmp vout gate vin vin sg13_hv_pmos w=600u l=0.5u ng=60

* compensation capacitor into the source of a common-gate buffer, which returns its current to the
* amplifier output; the pass gate is then free to follow vin at 100 kHz
xcc comp vout cap_cmim w=52.9u l=52.9u
xcg out i_cascode comp gnd sg13_hv_nmos w=100u l=1u ng=10

* direct miller part: at 10 mA the buffer alone leaves the gate and vout as two integrators in a loop,
* which ring near 25 MHz; 1.2 pF straight across damps them and costs about 10 dB of supply rejection
xcm gate vout cap_cmim w=28.3u l=28.3u

* buffer sink, 8 uA, long devices for matching with the balancing source in bias
xsink_diode i_sink i_sink gnd gnd sg13_hv_nmos w=8u l=8u ng=2
xsink comp i_sink gnd gnd sg13_hv_nmos w=16u l=8u ng=4

* buffer gate: a narrow diode one overdrive above the weakly inverted buffer, so that comp sits at 0.35 to 0.43 V
* and the buffer keeps its headroom under a gate at 1.1 V (10 mA, ss, 2.5 V, -40 C)
xcascode_diode i_cascode i_cascode gnd gnd sg13_hv_nmos w=1u l=10u ng=1

* comp to ground while the bias is off, so that the output switch's pull on vout cannot drive it below ground
xclamp_p bias_off bias_on_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
xclamp_n bias_off bias_on_hv gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1
xclamp comp bias_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* output switch, on whenever the pass gate is held
* it sinks the pass device's leakage at 105 C, which would otherwise charge the load towards VIN in sleep or
* with DVDD absent, and pulls 100 pF to ground within a few microseconds
xsw_out vout hold_hv gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
.ends pass_stage
