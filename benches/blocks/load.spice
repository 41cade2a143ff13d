PHELDO load capacitance at the corner
.include $ROOT/benches/include/load.spice

* 1 V at 1 MHz across the load
vdrive drive 0 dc 0 ac 1
xload drive 0 load_capacitor

.control
set num_threads=1
ac lin 1 1meg 1meg
let load_pf = abs(imag(i(vdrive)))/(2*pi*1e6)*1e12
echo "load_pf = $&load_pf"
.endc
.end
