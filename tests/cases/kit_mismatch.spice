one kit device of each kind that draws mismatch
vdd supply 0 1.2
xn supply supply 0 0 sg13_lv_nmos w=1u l=1u ng=1
xh supply supply 0 0 sg13_hv_nmos w=1u l=1u ng=1
xr supply 0 0 rppd w=1u l=10u
vstep step 0 pwl(0 0 1n 1)
xc step 0 cap_cmim w=5u l=5u
.control
op
let nmos_ua = -1e6*i(vdd)
echo "supply_ua = $&nmos_ua"
tran 10p 2n
meas tran charge_a max i(vstep)
echo "charge_a = $&charge_a"
.endc
.end
