divider whose operating point converges directly
r1 a 0 1k
r2 b a 1k
v1 b 0 1
.control
op
let level = v(a)
echo "level = $&level"
.endc
.end
