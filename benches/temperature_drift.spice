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
  alter vcentre dc = $high
  set code = 0
  set bit = 32
  while $bit >= 1
    let next = $code + $bit
    set trial = "$&next"
    foreach index 5 4 3 2 1 0
      let pin = (floor($trial/2^$index) - 2*floor($trial/2^($index + 1)))*$high
      alter vc$index dc = $&pin
    end
    op
    if v(out) >= v(diode)
      set code = $trial
    end
    let next = $bit/2
    set bit = "$&next"
  end

  * found code on the pins, loop closed, output read at the other end
  foreach index 5 4 3 2 1 0
    let pin = (floor($code/2^$index) - 2*floor($code/2^($index + 1)))*$high
    alter vc$index dc = $&pin
  end
  alter vhold dc = 0
  alter vholdb dc = $supply
  alter vcentre dc = 0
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
