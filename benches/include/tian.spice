* loop gain by Tian's two injections at the break between vout and vsense
* needs vprobe (vout to vsense) and iprobe (into vout), both with zero AC magnitude
.control
set num_threads=1
option method=gear reltol=1e-4
alter vprobe acmag=1
ac dec 100 100 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 100 1g

let vv = ac1.v(vout)
let vi = ac1.i(vprobe)
let iv = ac2.v(vout)
let ii = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(vi*iv - vv*ii) + vv + ii))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + phase_ugf

* gain either side of the -180 degree crossing; 300 dB where the phase never gets there
let past = loop_deg lt -180
let after_db = vecmax(loop_db*past - 600*(1 - past))
let before_db = vecmin(loop_db*(1 - past) + 600*past)
let gain_margin_db = -(after_db + before_db)/2
if after_db < -599
  let gain_margin_db = 300
end
echo "pm_deg = $&pm_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
