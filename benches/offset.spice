PHELDO offset and trim range, closed loop at 1 mA with the code from the bench
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu

op
let mid = (v(vout) - v(vref))*1000
alterparam code=0
reset
op
let low = (v(vout) - v(vref))*1000
alterparam code=63
reset
op
let high = (v(vout) - v(vref))*1000

let mid = op1.mid
let low = op2.low
let range_low = low - mid
let range_high = high - mid
let lsb = abs(high - low)/63
echo "untrimmed_mv = $&mid"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "lsb_mv = $&lsb"
.endc
.end
