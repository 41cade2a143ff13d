* bias current mirrors

.subckt bias vin gnd iref bias_en_hv i_tail i_dac i_mon i_sink i_cascode i_balance

* reference input
* the input diode is never switched, so the reference current always has a path to
* ground. the copy is scaled to 0.955 because about 5.23 uA reaches iref at 3.3 V
xn_ref iref iref gnd gnd sg13_hv_nmos w=10u l=16u ng=2
xn_copy ncopy iref gnd gnd sg13_hv_nmos w=9.55u l=16u ng=2
xcw_ngate iref gnd cparasitic c=20f

* enable
xn_enable pgate bias_en_hv ncopy gnd sg13_hv_nmos w=2u l=0.45u ng=1
xp_release pgate bias_en_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1

* pmos mirror, 0.5 uA per 2u finger
xp_diode pgate pgate vin vin sg13_hv_pmos w=20u l=8u ng=10
xp_tail i_tail pgate vin vin sg13_hv_pmos w=20u l=8u ng=10
* dac line at about 1.4 uA, 45 nA a unit, for an lsb near 0.42 mV at tt
xp_dac i_dac pgate vin vin sg13_hv_pmos w=5.8u l=8u ng=4
xp_mon i_mon pgate vin vin sg13_hv_pmos w=2u l=8u ng=1

* compensation buffer: 4 uA for its sink mirror, 1 uA for its gate, and 8 uA straight into the amplifier
* output to return the buffer's own current; the two 8 uA paths must match within about 0.5 %, since every
* 100 nA between them moves the output by about 1 mV before trim
xp_sink i_sink pgate vin vin sg13_hv_pmos w=16u l=8u ng=8
xp_cascode i_cascode pgate vin vin sg13_hv_pmos w=4u l=8u ng=2
xp_balance i_balance pgate vin vin sg13_hv_pmos w=32u l=8u ng=16
xcw_pgate pgate gnd cparasitic c=50f

.ends bias
