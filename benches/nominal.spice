PHELDO nominal die at the calibration point, systematic term and gain
.param iload=1m code=32 hold=1
.csparam dvdd_volts={dvdd} vin_volts={vdd}
.include $ROOT/benches/include/die.spice

.control
set num_threads=1
option klu

* balance during hold, both inputs at vref
* operating points serve here because the die has no mismatch, so each corner has one deck that either converges
* or fails in CI. the logic keeps a bit while the amplifier output stays at or above the diode node
let held = vector(64)
let done = vector(64)
let code_now = 32
let step = 0
let cal_code = -1
repeat 12
  if cal_code < 0
    foreach bit 0 1 2 3 4 5
      let level = dvdd_volts*(floor(code_now/2^$bit) - 2*floor(code_now/2^($bit + 1)))
      alter vc$bit dc = $&level
    end
    op
    let difference = (v(xdut.out) - v(xdut.diode))*1000
    set difference = "$&difference"
    setplot const
    let held[code_now] = $difference
    let done[code_now] = 1
    if held[code_now] >= 0
      if code_now < 63
        if done[code_now + 1] = 1
          let cal_code = code_now
        else
          let code_now = code_now + 1
        end
      end
    else
      if code_now > 0
        if done[code_now - 1] = 1
          let cal_code = code_now - 1
        else
          let code_now = code_now - 1
        end
      end
    end
  end
end
if cal_code < 0
  echo "nominal bench: no balance during hold within six codes of mid-scale"
  quit
end
let above = held[cal_code]
let below = held[cal_code + 1]
echo "nominal_cal_code = $&cal_code"
echo "nominal_above_mv = $&above"
echo "nominal_below_mv = $&below"

* closed loop from the hold state at the code below the balance, with the supplies steady: hold is released at
* 0.1 us, and the code rises by one at 2.2 us. operating points of the closed loop fell to the state with the
* pass device off at every corner
let high = dvdd_volts
let supply = vin_volts
alter vin pwl = [ 0 $&supply 1 $&supply ]
alter vdvdd pwl = [ 0 $&high 1 $&high ]
alter vhold pwl = [ 0 $&high 0.1u $&high 0.11u 0 ]
foreach bit 0 1 2 3 4 5
  let first = high*(floor(cal_code/2^$bit) - 2*floor(cal_code/2^($bit + 1)))
  let second = high*(floor((cal_code + 1)/2^$bit) - 2*floor((cal_code + 1)/2^($bit + 1)))
  alter vc$bit pwl = [ 0 $&first 2.2u $&first 2.21u $&second ]
end
option method=gear reltol=1e-4
save vout vref
tran 5n 3.4u 0 20n
let reached = time[length(time) - 1]
if reached < 3.39e-6
  echo "nominal bench: the transient stopped at $&reached s"
  quit
end
let error = (v(vout) - v(vref))*1000
meas tran early_low avg error from=1.4u to=1.6u
meas tran low avg error from=2.0u to=2.2u
meas tran high avg error from=3.2u to=3.4u
let settle = 1000*abs(low - early_low)
echo "nominal_low_mv = $&low"
echo "nominal_high_mv = $&high"
echo "nominal_settle_uv = $&settle"
.endc
.end
