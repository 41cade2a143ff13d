two-sided loop of known gain for the Tian probe: 10 mS into 2 kohm on each side of the break
.param gm=10m rside=2k fp1=100k fp2=2meg
.param ctotal={1/(6.283185307*rside/2*fp1)}

* sense side: 2 kohm and a third of the first pole's capacitance
rsense vsense 0 {rside}
csense vsense 0 {ctotal/3}

* unity-gain pole, then the transconductor sinking from the vout side
e1 n1 0 vsense 0 1
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1k*fp2)}
g1 vout 0 n2 0 {gm}
rout vout 0 {rside}
cout vout 0 {2*ctotal/3}

vprobe vout vsense dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.include $ROOT/benches/include/tian.spice

* loop gain at the lowest frequency, which the stability bench does not print
.control
let gain_db = loop_db[0]
echo "gain_db = $&gain_db"
.endc
.end
