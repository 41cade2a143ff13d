PHELDO supply rejection at 100 kHz, 1 mA, code 32
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice

.control
set num_threads=1
option method=gear reltol=1e-4
alter vin acmag=1
ac dec 20 1k 10meg
let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
