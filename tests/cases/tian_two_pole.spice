two-pole loop of known gain for the Tian probe: 1000, poles at 1 kHz and 1 MHz
.param gain=1000 f1=1k f2=1meg

* inverting gain from the sense side, then two RC poles back to the vout side
e1 n1 0 vsense 0 {-gain}
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1k*f1)}
e2 n3 0 n2 0 1
r2 n3 vout 1k
c2 vout 0 {1/(6.283185307*1k*f2)}

vprobe vout vsense dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.include $ROOT/benches/include/tian.spice
.end
