PHELDO load step curve of 0.1 to 10 mA with 2 us edges, code 32
.param iload=0.1m code=32 hold=0
.include $ROOT/benches/include/loop.spice
.include $ROOT/benches/include/step.spice
.save v(vout) v(step)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 10n 50u 0 50n
wrdata load_step.txt v(vout) v(step)
.endc
.end
