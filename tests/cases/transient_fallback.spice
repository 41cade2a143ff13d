node whose current goes as the cube root of its voltage, which sends the operating point to the transient fallback
b1 a 0 i = 1m*sgn(v(a) - 0.5)*pow(abs(v(a) - 0.5), 1/3)
c1 a 0 1p
.control
op
let level = v(a)
echo "level = $&level"
.endc
.end
