PHELDO trim held across temperature, found at one end of the range and used at the other
.param iload=1m code=32 hold=1
.include $ROOT/benches/include/loop.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu

* the code goes onto the pin sources with alter, so the trials need no reset, and the search state is kept in
* variables because every op opens a new plot
op
let level = v(dvdd)
set high = "$&level"
let level = v(vin)
set supply = "$&level"

foreach side -40 105
  set other = 105
  if $side > 0
    set other = -40
  end

  * search at one end, open loop
  option temp=$side
  alter vhold dc = $supply
  alter vholdb dc = 0
  set code = 0
  set bit = 32
  while $bit >= 1
    let next = $code + $bit
    set trial = "$&next"
    let pin = floor($trial/32)*$high
    alter vc5 dc = $&pin
    let pin = (floor($trial/16) - 2*floor($trial/32))*$high
    alter vc4 dc = $&pin
    let pin = (floor($trial/8) - 2*floor($trial/16))*$high
    alter vc3 dc = $&pin
    let pin = (floor($trial/4) - 2*floor($trial/8))*$high
    alter vc2 dc = $&pin
    let pin = (floor($trial/2) - 2*floor($trial/4))*$high
    alter vc1 dc = $&pin
    let pin = ($trial - 2*floor($trial/2))*$high
    alter vc0 dc = $&pin
    op
    if v(out) >= v(diode)
      set code = $trial
    end
    let next = $bit/2
    set bit = "$&next"
  end

  * found code on the pins, loop closed, output read at the other end
  let pin = floor($code/32)*$high
  alter vc5 dc = $&pin
  let pin = (floor($code/16) - 2*floor($code/32))*$high
  alter vc4 dc = $&pin
  let pin = (floor($code/8) - 2*floor($code/16))*$high
  alter vc3 dc = $&pin
  let pin = (floor($code/4) - 2*floor($code/8))*$high
  alter vc2 dc = $&pin
  let pin = (floor($code/2) - 2*floor($code/4))*$high
  alter vc1 dc = $&pin
  let pin = ($code - 2*floor($code/2))*$high
  alter vc0 dc = $&pin
  alter vhold dc = 0
  alter vholdb dc = $supply
  option temp=$other
  op
  let error = (v(vout) - v(vref))*1000
  if $side < 0
    set cold_code = $code
    set cold_to_hot = "$&error"
  else
    set hot_code = $code
    set hot_to_cold = "$&error"
  end
end

echo "cold_code = $cold_code"
echo "hot_code = $hot_code"
echo "cold_to_hot_mv = $cold_to_hot"
echo "hot_to_cold_mv = $hot_to_cold"
.endc
.end
