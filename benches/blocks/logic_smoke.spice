pheldo_ctrl smoke test through its bridges and output drivers

.include $ROOT/benches/include/logic.spice

vdvdd dvdd 0 {dvdd}

* clock and controls
vclk clk_src 0 pulse(0 {dvdd} 245n 5n 5n 245n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 500n 0 505n {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 {dvdd}
ren en_src en 1k
vvin_ok vin_ok_src 0 {dvdd}
rvin_ok vin_ok_src vin_ok 1k
vskip skip_src 0 0
rskip skip_src skip 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vdvdd_lost dvdd_lost_src 0 0
rdvdd_lost dvdd_lost_src dvdd_lost 1k

* comparator pattern 1 0 1 0 1 1 from the first strobe on, so the code is 43
vcmp cmp_src 0 pwl(0 {dvdd} 6u {dvdd} 6.005u 0 7u 0 7.005u {dvdd} 8u {dvdd} 8.005u 0 9u 0 9.005u {dvdd})
rcmp cmp_src cmp 1k

xlogic dvdd 0 clk rst_n en pd skip cmp vin_ok dvdd_lost bias_en hold strobe equalize
+ code5 code4 code3 code2 code1 code0 done logic

* next-stage loads
xcl_bias_en bias_en 0 cparasitic c=10f
xcl_hold hold 0 cparasitic c=10f
xcl_strobe strobe 0 cparasitic c=10f
xcl_equalize equalize 0 cparasitic c=10f
xcl_code5 code5 0 cparasitic c=10f
xcl_code4 code4 0 cparasitic c=10f
xcl_code3 code3 0 cparasitic c=10f
xcl_code2 code2 0 cparasitic c=10f
xcl_code1 code1 0 cparasitic c=10f
xcl_code0 code0 0 cparasitic c=10f
xcl_done done 0 cparasitic c=10f

.control
set num_threads=1
save dvdd done code5 code4 code3 code2 code1 code0
tran 2n 12u

* pin levels at the end of the run
let last = length(time) - 1
let half = v(dvdd)[last] / 2
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let finished = v(done)[last] gt half
echo "code = $&code"
echo "done = $&finished"
.endc

.end
