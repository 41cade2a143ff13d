comparator block bench
.include $ROOT/benches/include/comparator.spice

.control
set num_threads=1
save strobe_hv decision_hv inp inn i(vsup) i(vsense) vin xdut.x1 xdut.x2 xdut.o1 xdut.o2 xdut.tail
+ xdut.strobe_b xdut.set_b xdut.reset_b xdut.hold_b
let half = vddv/2
set half = "$&half"

* input capacitance in reset
alterparam rsrc=1
reset
ac lin 1 1meg 1meg
let cin = abs(1e15*imag(i(vsense))/(2*pi*1e6))
set cin_reset_ff = "$&cin"
destroy all

* input capacitance with the strobe held high and the latch resolved
alterparam strobe_lo=$&vdvdd
reset
ac lin 1 1meg 1meg
let cin = abs(1e15*imag(i(vsense))/(2*pi*1e6))
set cin_eval_ff = "$&cin"
destroy all
alterparam strobe_lo=0

* trip point with the amplifier's source impedance, decided on the second strobe
set low = -0.08
set high = 0.08
repeat 11
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam rsrc=4meg
  alterparam vdiff=$mid
  reset
  tran 0.5n 920n
  let last = length(v(decision_hv)) - 1
  let decision = v(decision_hv)[last]
  if decision > $half
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let trip = ($low + $high)/2
set trip = "$&trip"
let offset = 1e3*trip
set offset_mv = "$&offset"

* trip point from a low-impedance source
set low = -0.08
set high = 0.08
repeat 11
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam rsrc=1k
  alterparam vdiff=$mid
  reset
  tran 0.5n 920n
  let last = length(v(decision_hv)) - 1
  let decision = v(decision_hv)[last]
  if decision > $half
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let trip = ($low + $high)/2
set trip_static = "$&trip"
let offset = 1e3*trip
set offset_static_mv = "$&offset"

* delay with 5 mV overdrive, rising on the second strobe and falling on the third
alterparam rsrc=1k
alterparam vdiff=$trip_static
alterparam overdrive=5m
reset
tran 0.1n 1.4u
meas tran delay_rise trig v(strobe_hv) val=$half rise=2 targ v(decision_hv) val=$half rise=1 td=500n
meas tran delay_fall trig v(strobe_hv) val=$half rise=3 targ v(decision_hv) val=$half fall=1 td=1u
let delay = 1e9*max(delay_rise, delay_fall)
set delay_ns = "$&delay"
destroy all

* kickback and idle current, inp held at its trip point behind the amplifier impedance
alterparam rsrc=4meg
alterparam vdiff=$trip
alterparam overdrive=0
reset
tran 0.1n 1u
meas tran inp_before find v(inp) at=545n
meas tran inp_max max v(inp) from=545n to=820n
meas tran inp_min min v(inp) from=545n to=820n
let kick_mv = 1e3*max(abs(inp_max-inp_before), abs(inp_min-inp_before))
meas tran idle avg i(vsup) from=400n to=540n
let iq_na = 1e9*abs(idle)

* device voltage, an upper bound over every probed node
let top = max(max(v(vin), v(inp)), max(v(inn), v(strobe_hv)))
let top = max(top, max(v(decision_hv), v(xdut.tail)))
let top = max(top, max(max(v(xdut.x1), v(xdut.x2)), max(v(xdut.o1), v(xdut.o2))))
let top = max(top, max(v(xdut.strobe_b), max(v(xdut.set_b), v(xdut.reset_b))))
let top = max(top, v(xdut.hold_b))
let max_hv_volts = vecmax(top)

echo "offset_mv = $offset_mv"
echo "offset_static_mv = $offset_static_mv"
echo "delay_ns = $delay_ns"
echo "kick_mv = $&kick_mv"
echo "iq_na = $&iq_na"
echo "cin_reset_ff = $cin_reset_ff"
echo "cin_eval_ff = $cin_eval_ff"
echo "max_hv_volts = $&max_hv_volts"
.endc

.end
