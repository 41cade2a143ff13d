* figures of a wake; the deck sets error_from, the start of the last microsecond of its run
.include $ROOT/benches/include/read_code.spice
.control
let wake_at = 25u
let before_at = 14.9u
let error_to = error_from + 1u

* code on the pins before the sleep
meas tran c5 find v(code5) at=$&before_at
meas tran c4 find v(code4) at=$&before_at
meas tran c3 find v(code3) at=$&before_at
meas tran c2 find v(code2) at=$&before_at
meas tran c1 find v(code1) at=$&before_at
meas tran c0 find v(code0) at=$&before_at
let code_before = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)

* error once awake
meas tran vout_final avg v(vout) from=$&error_from to=$&error_to
meas tran vref_final avg v(vref) from=$&error_from to=$&error_to
let error_mv = (vout_final - vref_final)*1000

* wake time to within 1%, and the output when done rises again
let outside = (abs(v(vout) - vout_final) gt 0.01*vout_final)*(time gt wake_at)
let t_wake_us = (vecmax(outside*time) - wake_at)*1e6

* an output still outside the band at the end of the run has not settled, so it reads as no wake at all
if outside[length(time) - 1] > 0
  let t_wake_us = 1e3
end
meas tran t_done_wake when v(done)=0.6 rise=2
meas tran vout_done find v(vout) at=t_done_wake
let vout_done_pct = 100*vout_done/vout_final
meas tran vout_peak_v max v(vout)

let code_change = code - code_before
echo "code_before = $&code_before"
echo "code_change = $&code_change"
echo "error_mv = $&error_mv"
echo "t_wake_us = $&t_wake_us"
echo "vout_done_pct = $&vout_done_pct"
.endc
