three-pole loop of known gain for the Tian probe: 1000, poles at 1 kHz, 1 MHz and 10 MHz
e1 n1 0 vsense 0 -1000
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1k*1k)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(6.283185307*1k*1meg)}
e3 n5 0 n4 0 1
r3 n5 vout 1k
c3 vout 0 {1/(6.283185307*1k*10meg)}

vprobe vout vsense dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.include $ROOT/benches/include/tian.spice
.end
