* comparator with its strobe path, inp behind the amplifier's source impedance and inn behind the diode node
.param vcm={vdd-1.2}
.param vdiff=0
.param overdrive=0
.param rsrc=4meg
.param strobe_lo=0
.csparam vddv={vdd}
.csparam vdvdd={dvdd}

* supplies
vsup vin 0 {vdd}
vsup_up vin_up 0 {vdd}
vdvdd dvdd 0 {dvdd}

* strobe from the logic domain through a kit buffer and level_up
vstrobe strobe_src 0 pulse({strobe_lo} {dvdd} 50n 5n 5n 245n 500n)
rstrobe strobe_src strobe_r 1k
cstrobe strobe_r 0 5f
xbuf strobe strobe_r dvdd 0 sg13g2_buf_1
xup vin_up dvdd 0 strobe strobe_hv strobe_hv_b level_up

* inp from the amplifier output, stepped by overdrive between strobes
vp inp_src 0 pwl(0 {vcm+vdiff-overdrive} 400n {vcm+vdiff-overdrive} 410n {vcm+vdiff+overdrive}
+ 900n {vcm+vdiff+overdrive} 910n {vcm+vdiff-overdrive}) ac 1
rp inp_src inp {rsrc}
cp inp 0 150f
vsense inp inp_pin 0

* inn from the diode node
vn inn_src 0 {vcm}
rn inn_src inn 10k
cn inn 0 150f

xdut vin 0 strobe_hv inp_pin inn decision_hv comparator
xdown dvdd 0 decision_hv cmp level_down
