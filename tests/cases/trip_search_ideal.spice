trip search on an ideal comparator that trips at 12 mV
.param vdd=3.3
.param vcm={vdd-1.2}
.param vdiff=0
.csparam vddv={vdd}
vp inp 0 {vcm+vdiff}
vn inn 0 {vcm}
bdecision decision_hv 0 v = (v(inp) - v(inn) > 0.012) ? 3.3 : 0
rload decision_hv 0 1meg
.include $ROOT/benches/include/trip_search.spice
.end
