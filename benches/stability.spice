PHELDO loop gain by the Tian probe at the vout break, code 32
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice
.include $ROOT/benches/include/tian.spice
.end
