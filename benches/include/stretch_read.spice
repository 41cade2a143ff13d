* lows of ok_st from the falls of ok after 9, 15 and 21 us, read at the deck's half
.control
meas tran low_short trig v(ok) val=$&half fall=1 td=9u targ v(ok_st) val=$&half rise=1 td=9u
meas tran low_mid trig v(ok) val=$&half fall=1 td=15u targ v(ok_st) val=$&half rise=1 td=15u
meas tran low_long trig v(ok) val=$&half fall=1 td=21u targ v(ok_st) val=$&half rise=1 td=21u
let low_short_us = 1e6*low_short
let low_mid_us = 1e6*low_mid
let low_long_us = 1e6*low_long

* shorter of the two stretched lows
let low_min_us = low_short_us*(low_short_us le low_mid_us) + low_mid_us*(low_mid_us lt low_short_us)

echo "low_short_us = $&low_short_us"
echo "low_mid_us = $&low_mid_us"
echo "low_long_us = $&low_long_us"
echo "low_min_us = $&low_min_us"
.endc
