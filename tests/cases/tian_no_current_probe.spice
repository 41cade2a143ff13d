loop without its current injection, which the Tian probe must refuse
e1 n1 0 vsense 0 -1000
r1 n1 n2 1k
c1 n2 0 159n
e2 n3 0 n2 0 1
r2 n3 vout 1k
c2 vout 0 159p

vprobe vout vsense dc 0 ac 0
.include $ROOT/benches/include/tian.spice
.end
