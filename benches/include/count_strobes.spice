* rising edges of strobe through half of DVDD over the whole run, printed as strobes
.control
let strobe_high = v(strobe) gt v(dvdd)[length(time) - 1]/2
let points = length(strobe_high)
let strobe_rises = (strobe_high[1,points - 1] - strobe_high[0,points - 2]) gt 0
let strobes = mean(strobe_rises)*(points - 1)
echo "strobes = $&strobes"
.endc
