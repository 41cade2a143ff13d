comparator trip point with the amplifier's source impedance, coarse search
.include $ROOT/benches/include/comparator.spice

.control
set num_threads=1
let half = vddv/2
set half = "$&half"

* decided on the second strobe. four halvings of 160 mV leave 10 mV, which is 20 uV at the amplifier input
set low = -0.08
set high = 0.08
alterparam rsrc=4meg
repeat 4
  let mid = ($low + $high)/2
  set mid = "$&mid"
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
let trip = 1e3*($low + $high)/2
echo "offset_mv = $&trip"
.endc

.end
