* whole-circuit fixture: pheldo with its logic, references, clock and load
* a deck adds vin_src, dvdd_src, rst_src, en_src, pd_src, skip_src and the load current iload_ctl (1 V a A)
.include $ROOT/analog/pheldo.spice
.include $ROOT/benches/include/logic.spice

* supplies behind their source resistance
* every deck starts its supplies at 0 V and runs its transient with uic from the all-zero state. an operating
* point with VIN at 0 V leaves nodes held only by off devices, which are singular at -40 C
rvin vin_src vin 0.5
rdvdd dvdd_src dvdd 0.5

* references
vrefs vref_src 0 1.2
rrefs vref_src vref 10k
iiref vin iref 5u
rirefs vin iref 10meg

* 2 MHz clock with 5 ns edges, controls behind 1 kohm
vclk clk_src 0 pulse(0 {dvdd} 245n 5n 5n 245n 500n)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
ren en_src en 1k
rpd pd_src pd 1k
rskip skip_src skip 1k

xdut vin 0 dvdd vref iref vout bias_en hold strobe equalize pd cmp vin_ok dvdd_lost
+ code5 code4 code3 code2 code1 code0 pheldo
xlogic dvdd 0 clk rst_n en pd skip cmp vin_ok dvdd_lost bias_en hold strobe equalize
+ code5 code4 code3 code2 code1 code0 done logic
xcw_done done 0 cparasitic c=10f

* 100 pF on-chip load and a current sink through an ammeter
* the sink folds back below 0.1 V and turns smoothly into a source below ground, because a kink at 0 V stops
* the operating point whenever VOUT starts at 0 V
.include $ROOT/benches/include/load.spice
xcl vout 0 load_capacitor
vload vout vout_load 0
bload vout_load 0 i=v(iload_ctl)*tanh(v(vout_load)/0.1)

