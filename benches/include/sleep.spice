* pheldo with its logic pins from the bench in the sleep state and no load; a deck adds dvdd_src
* the supply starts at 0 V and the run starts with uic from the all-zero state, as in the whole-circuit decks
.include $ROOT/analog/pheldo.spice

* supplies and references
* IREF is fed from the supply ahead of the ammeter in pheldo's vin pin, so that the two currents read apart
vsupply supply 0 pwl(0 0 1u {vdd})
vvin supply vin 0
rdvdd dvdd_src dvdd 0.5
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref supply iref_meter 5u
rirefs supply iref_meter 10meg
viref iref_meter iref 0

xdut vin 0 dvdd vref iref vout bias_en hold strobe equalize pd cmp vin_ok dvdd_lost
+ code5 code4 code3 code2 code1 code0 pheldo

* sleep pins through the kit's buffers: bias off, hold, equalize, pd and a kept code of 45
vlow low 0 0
xb_bias_en bias_en low dvdd 0 sg13g2_buf_1
xb_hold hold dvdd dvdd 0 sg13g2_buf_1
xb_strobe strobe low dvdd 0 sg13g2_buf_1
xb_equalize equalize dvdd dvdd 0 sg13g2_buf_1
xb_pd pd dvdd dvdd 0 sg13g2_buf_1
xb5 code5 dvdd dvdd 0 sg13g2_buf_1
xb4 code4 low dvdd 0 sg13g2_buf_1
xb3 code3 dvdd dvdd 0 sg13g2_buf_1
xb2 code2 dvdd dvdd 0 sg13g2_buf_1
xb1 code1 low dvdd 0 sg13g2_buf_1
xb0 code0 dvdd dvdd 0 sg13g2_buf_1

* logic inputs
xcl_cmp cmp 0 cparasitic c=5f
xcl_vin_ok vin_ok 0 cparasitic c=5f
xcl_dvdd_lost dvdd_lost 0 cparasitic c=5f

* 100 pF on-chip load and no current
.include $ROOT/benches/include/load.spice
xcl vout 0 load_capacitor

.control
set num_threads=1
* rshunt puts 1 Tohm from every node to ground: once the pass stage was simulated from its layout, the steps at
* start-up and at the monitor's trip stopped whole-circuit decks with a too small timestep at some corners
option method=gear reltol=1e-3 klu rshunt=1e12
save vin vout dvdd i(vvin) i(viref)
tran 20n 40u 0 100n uic

* currents once the divider's capacitors have discharged
meas tran i_vin avg i(vvin) from=30u to=40u
meas tran i_ref avg i(viref) from=30u to=40u
let i_vin_ua = i_vin*1e6
let iref_ua = i_ref*1e6

* output once VIN is up, and its peak while VIN ramps and the hold has no supply yet
meas tran vout_up max v(vout) from=20u to=40u
meas tran vout_ramp max v(vout) from=0 to=2u
let vout_mv = vout_up*1000
let vout_ramp_mv = vout_ramp*1000
echo "i_vin_ua = $&i_vin_ua"
echo "iref_ua = $&iref_ua"
echo "vout_mv = $&vout_mv"
echo "vout_ramp_mv = $&vout_ramp_mv"
.endc
