bias block testbench

* supply with a 0.2 V step for the line sensitivity
vsupply vin 0 pwl(0 {vdd} 8u {vdd} 9u {vdd-0.2})
vblock vin vin_block 0

* reference current with its source resistance
iiref vin iref_source 5u
rref vin iref_source 10meg
viref iref_source iref 0

* enable at 1 us, off again at 13 us, 10 ns edges
venable enable_ctl 0 pwl(0 0 1u 0 1.01u 1 13u 1 13.01u 0)
benable enable_drive 0 v = v(vin)*v(enable_ctl)
renable enable_drive bias_en_hv 1k
xcw_enable bias_en_hv 0 cparasitic c=10f

xdut vin_block 0 iref bias_en_hv i_tail i_dac i_mon i_sink i_cascode i_balance bias

* consumer diodes
vtail i_tail tail_diode 0
xn_tail tail_diode tail_diode 0 0 sg13_hv_nmos w=4u l=2u ng=1
vdac i_dac dac_diode 0
xn_dac dac_diode dac_diode 0 0 sg13_hv_nmos w=32u l=4u ng=1
vmon i_mon mon_diode 0
xn_mon mon_diode mon_diode 0 0 sg13_hv_nmos w=2u l=8u ng=1
vsink i_sink sink_diode 0
xn_sink sink_diode sink_diode 0 0 sg13_hv_nmos w=8u l=8u ng=2
vcascode i_cascode cascode_diode 0
xn_cascode cascode_diode cascode_diode 0 0 sg13_hv_nmos w=1u l=10u ng=1
vbalance i_balance balance_diode 0
xn_balance balance_diode balance_diode 0 0 sg13_hv_nmos w=16u l=8u ng=4
xcw_tail i_tail 0 cparasitic c=50f
xcw_dac i_dac 0 cparasitic c=100f
xcw_mon i_mon 0 cparasitic c=50f

.control
set num_threads=1
save i(vblock) i(viref) i(vtail) i(vdac) i(vmon) i(vsink) i(vcascode) i(vbalance) v(vin) v(bias_en_hv)
tran 5n 40u

* off state before enable and after disable
let out_sum = i(vtail) + i(vdac) + i(vmon) + i(vsink) + i(vcascode) + i(vbalance)
let own = i(vblock) - out_sum
meas tran off_before find out_sum at=0.9u
meas tran off_after find out_sum at=39u
meas tran own_off_before find own at=0.9u
meas tran own_off_after find own at=39u

* settled values
meas tran tail_on find i(vtail) at=7.5u
meas tran dac_on find i(vdac) at=7.5u
meas tran mon_on find i(vmon) at=7.5u
meas tran balance_on find i(vbalance) at=7.5u
meas tran sink_on find i(vsink) at=7.5u
meas tran own_on find own at=7.5u
meas tran iref_on find i(viref) at=7.5u
meas tran tail_low find i(vtail) at=12.5u
meas tran iref_low find i(viref) at=12.5u

* turn-on of the dac line
let dac_error = abs(i(vdac)/dac_on - 1)
meas tran t_enter when dac_error=0.01 cross=last from=1u to=12u

let i_tail_ua = tail_on*1e6
let i_dac_ua = dac_on*1e6
let i_mon_ua = mon_on*1e6
let i_balance_ua = balance_on*1e6
let i_sink_ua = sink_on*1e6
let iq_ua = own_on*1e6
let t_settle_us = (t_enter - 1u)*1e6
let off_na = max(abs(off_before), abs(off_after))*1e9
let iq_off_ua = max(abs(own_off_before), abs(own_off_after))*1e6
let iref_ua = iref_on*1e6
let tail_vin_pct_per_v = (tail_on - tail_low)/tail_on/0.2*100
let ratio_vin_pct_per_v = (tail_on/iref_on - tail_low/iref_low)/(tail_on/iref_on)/0.2*100
print i_tail_ua i_dac_ua i_mon_ua i_balance_ua i_sink_ua iq_ua iref_ua t_settle_us off_na iq_off_ua tail_vin_pct_per_v ratio_vin_pct_per_v
.endc

.end
