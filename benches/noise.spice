PHELDO output noise estimate by .noise, closed loop at 1 mA, code 32
.param iload=1m code=32 hold=0
.include $ROOT/benches/include/loop.spice

.control
set num_threads=1
set filetype=binary

* noise in V^2 and V^2/Hz, so that a negative source stays negative rather than nan
set sqrnoise

* ngspice refuses .noise under klu, which the other loop benches turn on, so the sparse solver is named here
option method=gear reltol=1e-4 sparse

* 10 Hz to 100 MHz, past the peak of the output noise near 10 MHz. ngspice has no periodic noise analysis
* and the clocked parts are idle in this loop, so the figure is an estimate
alter vrefs acmag=1
noise v(vout) vrefs dec 20 10 100meg 1

* every source of every device, read by tools/noise_check.py
setplot noise1
write noise_density.raw all
setplot noise2
write noise_total.raw all

let noise_uvrms = sqrt(onoise_total)*1e6
let reference_uvrms = sqrt(onoise_total_rrefs)*1e6
echo "noise_uvrms = $&noise_uvrms"
echo "reference_uvrms = $&reference_uvrms"
.endc
.end
