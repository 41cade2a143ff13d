* code pins at the end of the run
.control
let last = length(time) - 1
let half = v(dvdd)[last]/2
let code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let code = code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "code = $&code"
.endc
