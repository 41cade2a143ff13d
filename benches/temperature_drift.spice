PHELDO trim held across temperature, found at one end of the range and used at the other
.param iload=1m code=32 hold=1
.include $ROOT/benches/include/loop.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu

* cold search, then the code frozen and the output read hot
option temp=-40
let code = 32
let bit = 32
while bit >= 1
  alterparam code = $&code
  reset
  op
  if v(out) < v(diode)
    let code = code - bit
  end
  let bit = bit/2
  if bit >= 1
    let code = code + bit
  end
end
set cold_code = "$&code"
alterparam hold = 0
alterparam code = $&code
reset
option temp=105
op
let cold_to_hot = (v(vout) - v(vref))*1000
set cold_to_hot = "$&cold_to_hot"

* hot search, then the code frozen and the output read cold
alterparam hold = 1
let code = 32
let bit = 32
while bit >= 1
  alterparam code = $&code
  reset
  op
  if v(out) < v(diode)
    let code = code - bit
  end
  let bit = bit/2
  if bit >= 1
    let code = code + bit
  end
end
set hot_code = "$&code"
alterparam hold = 0
alterparam code = $&code
reset
option temp=-40
op
let hot_to_cold = (v(vout) - v(vref))*1000
set hot_to_cold = "$&hot_to_cold"

echo "cold_code = $cold_code"
echo "hot_code = $hot_code"
echo "cold_to_hot_mv = $cold_to_hot"
echo "hot_to_cold_mv = $hot_to_cold"
.endc
.end
