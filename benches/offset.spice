PHELDO offset, bit weights and calibration point of one die at 1 mA
.param iload=1m code=0 hold=0
.csparam dvdd_volts={dvdd}
.include $ROOT/benches/include/die.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu

* closed loop from the all-zero state through the code staircase of the fixture, then the calibration point in the
* same transient. operating points of the whole circuit failed outright on some dies, and the one die at slow whose
* points during hold reached ngspice's transient fallback printed a difference of 250 mV against a converged 54 mV
save vout vref xdut.out xdut.diode
stop when time = 16.4u
tran 5n 22.45u 0 20n uic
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

* calibration point: hold asserted, both inputs at vref, as in the search
* the logic keeps a bit while the amplifier output stays at or above the diode node, so its search ends below the
* balance. from the code that the closed loop predicts, the five codes from one below it to three above it are
* held for 1.2 us each, with equalize over the first 0.25 us as in a trial of the search, and the difference is
* read over the last 0.1 us. it has then reached about 70% of its settled value, with the same share on both sides
* of the balance, which moved the balance by about 0.03 LSB against a 3 us hold at tt. on the CI seeds the balance
* lay 0 to 2 codes above the predicted code
let weights = vector(6)
let weights[0] = bit0
let weights[1] = bit1
let weights[2] = bit2
let weights[3] = bit3
let weights[4] = bit4
let weights[5] = bit5
let start = 0
let trial = 0
repeat 63
  let trial = trial + 1
  let predicted = zero
  let index = 0
  repeat 6
    let predicted = predicted + weights[index]*(floor(trial/2^index) - 2*floor(trial/2^(index + 1)))
    let index = index + 1
  end
  if predicted <= 0
    let start = trial
  end
end
let first = min(max(start - 1, 0), 59)

* hold rises and the code pins leave code 63 at 16.41 us. the waveforms before the stop are already simulated, so
* the new ones may start flat
let high = dvdd_volts
set hold_points = ( 0 0 16.41u 0 16.42u $&high )
set equalize_points = ( 0 0 )
let step = 0
repeat 5
  let rise = 16.41e-6 + step*1.2e-6
  let top = rise + 10e-9
  let fall = rise + 0.25e-6
  let bottom = fall + 10e-9
  set equalize_points = ( $equalize_points $&rise 0 $&top $&high $&fall $&high $&bottom 0 )
  let step = step + 1
end
foreach bit 0 1 2 3 4 5
  set points = ( 0 $&high )
  let level = high
  let step = 0
  repeat 5
    let rise = 16.41e-6 + step*1.2e-6
    let top = rise + 10e-9
    let code_now = first + step
    let next = high*(floor(code_now/2^$bit) - 2*floor(code_now/2^($bit + 1)))
    set points = ( $points $&rise $&level $&top $&next )
    let level = next
    let step = step + 1
  end
  alter vc$bit pwl = [ $points ]
end
alter vhold pwl = [ $hold_points ]
alter vequalize pwl = [ $equalize_points ]
resume

let reached = time[length(time) - 1]
if reached < 22.44e-6
  echo "offset bench: the transient stopped at $&reached s during hold"
  quit
end
let held = (v(xdut.out) - v(xdut.diode))*1000
let held_mv = vector(5)
let step = 0
repeat 5
  let from = 17.51e-6 + step*1.2e-6
  let to = from + 0.1e-6
  meas tran window avg held from=$&from to=$&to
  let held_mv[step] = window
  let step = step + 1
end

* the last code at or above the balance and the code above it
let cal_code = -1
let above = 0
let below = 0
let step = 0
repeat 4
  if cal_code < 0
    if held_mv[step] >= 0
      if held_mv[step + 1] < 0
        let cal_code = first + step
        let above = held_mv[step]
        let below = held_mv[step + 1]
      end
    end
  end
  let step = step + 1
end
if cal_code < 0
  let last = first + 4
  echo "offset bench: no balance during hold between codes $&first and $&last"
  quit
end
echo "cal_code = $&cal_code"
echo "cal_above_mv = $&above"
echo "cal_below_mv = $&below"
.endc
.end
