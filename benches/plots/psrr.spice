PHELDO supply rejection curve at 1 mA, code 32
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice
.save v(vout)

.control
set num_threads=1
option method=gear reltol=1e-4
alter vin acmag=1
ac dec 20 1k 10meg
let rejection = -db(v(vout))
wrdata psrr.txt rejection
.endc
.end
