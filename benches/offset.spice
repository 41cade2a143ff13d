PHELDO offset and bit weights of one die at 1 mA
.param iload=1m code=0 hold=0
.csparam dvdd_volts={dvdd}
.include $ROOT/benches/include/die.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu

* closed loop from the all-zero state through the code staircase of the fixture. operating points of the whole
* circuit failed outright on some dies
* hold is released at 3 us. the fixture's release at 4 us stopped the transient with a too small timestep on some
* dies (tt seeds 12, 51 and 73), and with no hold at all the slow release of the monitor's own hold left the
* staircase unsettled at ss, 105 C and 2.5 V. a 100 ns edge stopped more dies than this 10 ns one once the
* fixture's dvdd was decoupled
save vout vref
let high = dvdd_volts
alter vhold pwl = [ 0 $&high 3u $&high 3.01u 0 ]
tran 5n 16.4u 0 20n uic
let difference = (v(vout) - v(vref))*1000
meas tran early_0 avg difference from=7.4u to=7.6u
meas tran early_32 avg difference from=14.6u to=14.8u
meas tran settled_0 avg difference from=7.8u to=8.0u
meas tran settled_1 avg difference from=9.0u to=9.2u
meas tran settled_2 avg difference from=10.2u to=10.4u
meas tran settled_4 avg difference from=11.4u to=11.6u
meas tran settled_8 avg difference from=12.6u to=12.8u
meas tran settled_16 avg difference from=13.8u to=14.0u
meas tran settled_32 avg difference from=15.0u to=15.2u
meas tran settled_63 avg difference from=16.2u to=16.4u
let error = vector(64)
let error[0] = settled_0
let error[1] = settled_1
let error[2] = settled_2
let error[4] = settled_4
let error[8] = settled_8
let error[16] = settled_16
let error[32] = settled_32
let error[63] = settled_63
* a transient that stopped short leaves its measures at old values, so no figure is printed then
let reached = time[length(time) - 1]
if reached < 16.39e-6
  echo "offset bench: the transient stopped at $&reached s"
  quit
end
* drift over the last 0.6 us of the start and of the largest code step
let settle = 1000*max(abs(settled_0 - early_0), abs(settled_32 - early_32))
echo "settle_uv = $&settle"
let zero = error[0]
let untrimmed = error[32]
let range_low = zero - untrimmed
let range_high = error[63] - untrimmed
let lsb = (error[63] - zero)/63
let bit0 = error[1] - zero
let bit1 = error[2] - zero
let bit2 = error[4] - zero
let bit3 = error[8] - zero
let bit4 = error[16] - zero
let bit5 = error[32] - zero
echo "untrimmed_mv = $&untrimmed"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "lsb_mv = $&lsb"
echo "bit0_mv = $&bit0"
echo "bit1_mv = $&bit1"
echo "bit2_mv = $&bit2"
echo "bit3_mv = $&bit3"
echo "bit4_mv = $&bit4"
echo "bit5_mv = $&bit5"
.endc
.end
