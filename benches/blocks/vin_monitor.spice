vin_monitor block testbench

* slow ramp up and down, then a 1 V/us ramp that settles at the corner supply
vsupply vin 0 pwl(0 0 100u 3.6 110u 3.6 210u 0 220u 0 223.6u 3.6 226u 3.6 227u {vdd} 235u {vdd})
vblock vin vin_monitor 0

* reference and enable
vvref vref_source 0 1.2
rvref vref_source vref 10k
iiref vin iref 5u
rref vin iref 10meg
renable vin bias_en_hv 1k
rpd pd_hv 0 1k

xbias vin 0 iref bias_en_hv i_tail i_dac i_mon i_sink i_cascode i_balance bias
* compensation buffer's lines, unused here
xsinkload i_sink i_sink 0 0 sg13_hv_nmos w=8u l=8u ng=2
xcascodeload i_cascode i_cascode 0 0 sg13_hv_nmos w=1u l=10u ng=1
xbalanceload i_balance i_balance 0 0 sg13_hv_nmos w=16u l=8u ng=4
xn_tail i_tail i_tail 0 0 sg13_hv_nmos w=4u l=2u ng=1
xn_dac i_dac i_dac 0 0 sg13_hv_nmos w=32u l=4u ng=1

xdut vin_monitor 0 vref i_mon pd_hv vin_ok_hv vin_monitor
xcw_out vin_ok_hv 0 cparasitic c=10f

.control
set num_threads=1
save v(vin) v(vin_ok_hv) i(vblock)
tran 20n 235u

let half = v(vin_ok_hv) - 0.5*v(vin)
meas tran t_rise when half=0 rise=1 from=0 to=105u
meas tran t_fall when half=0 fall=1 from=105u to=215u
meas tran t_fast when half=0 rise=1 from=215u to=230u
meas tran trip_rise_v find v(vin) at=t_rise
meas tran trip_fall_v find v(vin) at=t_fall
meas tran trip_fast_v find v(vin) at=t_fast
meas tran supply find i(vblock) at=105u
meas tran ok_final find v(vin_ok_hv) at=234u
meas tran vin_final find v(vin) at=234u

let low_supply = v(vin) lt 2.0
let excess = vecmax(half*low_supply)
let glitch = excess gt 0
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
let iq_ua = supply*1e6
let ok_at_supply = ok_final gt 0.9*vin_final
print trip_rise_v trip_fall_v hysteresis_mv trip_fast_v iq_ua glitch ok_at_supply
.endc

.end
