PHELDO load step of 0.1 to 10 mA with 2 us edges, code 32
.param iload=0.1m code=32 hold=0
.include $ROOT/benches/include/loop.spice
.include $ROOT/benches/include/step.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 10n 50u 0 50n
meas tran vbefore avg v(vout) from=8u to=10u
meas tran vmin min v(vout) from=10u to=30u
meas tran vmax max v(vout) from=30u to=50u
meas tran vafter avg v(vout) from=48u to=50u
let undershoot_mv = (vbefore - vmin)*1000
let overshoot_mv = (vmax - vafter)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
