stretcher lows of known length: 1.6 us after a short low, 1.9 us after a mid low, 3 us after a long one
vok ok 0 pwl(0 3.3 10u 3.3 10.01u 0 10.05u 0 10.06u 3.3 16u 3.3 16.01u 0 16.4u 0 16.41u 3.3
+ 22u 3.3 22.01u 0 25u 0 25.01u 3.3)
rok ok 0 1k
vst ok_st 0 pwl(0 3.3 10u 3.3 10.01u 0 11.6u 0 11.61u 3.3 16u 3.3 16.01u 0 17.9u 0 17.91u 3.3
+ 22u 3.3 22.01u 0 25u 0 25.01u 3.3)
rst ok_st 0 1k

.control
tran 5n 30u
let half = 1.65
.endc
.include $ROOT/benches/include/stretch_read.spice
.end
