PHELDO loop gain curve by the Tian probe at the vout break, code 32
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice
.save v(vout) i(vprobe)
.include $ROOT/benches/include/tian.spice

.control
wrdata loop_gain.txt loop_db loop_deg
.endc
.end
