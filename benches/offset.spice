PHELDO offset, bit weights and calibration point of one die at 1 mA
.param iload=1m code=0 hold=0
.csparam dvdd_volts={dvdd}
.include $ROOT/benches/include/die.spice

.control
set num_threads=1
* newton options by corner, which dvdd tells apart here. without them many operating points of the whole circuit
* went through gmin or transient stepping, at up to 5 minutes a die. at -40 C the closed loop needs a few hundred
* newton iterations, and at 27 and 105 C a 1 tohm shunt on every node keeps the matrix regular where an off DAC
* switch leaves a node floating. the shunt draws picoamperes against the DAC's 45 nA units, and at -40 C it sent
* operating points to the transient fallback
option method=gear reltol=1e-4 klu
if dvdd_volts < 1.15
  option itl1=2000
else
  option rshunt=1e12
end

* closed loop at code 0, at each bit alone and at full scale
let error = vector(64)
foreach trial 0 1 2 4 8 16 32 63
  let code_now = $trial
  let bit = 0
  repeat 6
    let level = dvdd_volts*(floor(code_now/2^bit) - 2*floor(code_now/2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let difference = (v(vout) - v(vref))*1000
  set difference = "$&difference"
  setplot const
  let error[$trial] = $difference
end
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

* calibration point: hold asserted, both inputs at vref
* the logic keeps a bit while the amplifier output stays at or above the diode node, so its search ends below the
* balance. the balance is bracketed by operating points from the code that the closed loop predicts, because a
* trial far from it rails the amplifier and each such point took gmin stepping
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
set start = "$&start"

alterparam hold = 1
reset
* the railed trials never converge by newton alone at -40 C, so there the default iteration limit sends them to
* gmin stepping sooner
option klu
if dvdd_volts >= 1.15
  option rshunt=1e12
end
setplot const
let cal_code = -1
let above = 0
let below = 0
let low_code = $start
let high_code = $start + 1
if high_code > 63
  let low_code = 62
  let high_code = 63
end

* widen by one code a side until the difference changes sign, at most the whole range
let searching = 1
repeat 63
  if searching = 1
    let code_now = $&low_code
    let bit = 0
    repeat 6
      let level = dvdd_volts*(floor(code_now/2^bit) - 2*floor(code_now/2^(bit + 1)))
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let difference = (v(xdut.out) - v(xdut.diode))*1000
    set difference = "$&difference"
    setplot const
    let above = $difference
    let code_now = $&high_code
    let bit = 0
    repeat 6
      let level = dvdd_volts*(floor(code_now/2^bit) - 2*floor(code_now/2^(bit + 1)))
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let difference = (v(xdut.out) - v(xdut.diode))*1000
    set difference = "$&difference"
    setplot const
    let below = $difference
    if above >= 0
      if below < 0
        let cal_code = low_code
        let searching = 0
      else
        if high_code < 63
          let low_code = high_code
          let high_code = high_code + 1
        else
          let searching = 0
        end
      end
    else
      if low_code > 0
        let high_code = low_code
        let low_code = low_code - 1
      else
        let searching = 0
      end
    end
  end
end
echo "cal_code = $&cal_code"
echo "cal_above_mv = $&above"
echo "cal_below_mv = $&below"
.endc
.end
