* trip point of inp against inn, halving 160 mV six times to 2.5 mV, each trial decided on the second strobe
* offset_mv is printed only when every trial was read, since a failed run would otherwise keep the last decision
.control
set num_threads=1
let half = vddv/2
set half = "$&half"
set low = -0.08
set high = 0.08
set trials = 0
repeat 6
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam vdiff=$mid
  reset
  tran 0.5n 920n
  let last = length(v(decision_hv)) - 1
  let decision = v(decision_hv)[last]
  let read = $trials + 1 + 0*decision
  set trials = "$&read"
  if decision > $half
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end

if $trials = 6
  let trip = 1e3*($low + $high)/2
  echo "offset_mv = $&trip"
else
  echo "Error: offset_mv read $trials of 6 trials"
end
.endc
