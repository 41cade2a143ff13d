noise check case with builtin resistors standing in for rppd
.subckt rppd 1 2 bn r=10k noisy=1
r1 1 2 {r} noisy={noisy}
.ends rppd

.subckt stage a b
xr a b b rppd r=10k
xdummy b b b rppd r=10k
.ends stage

* 10k, 40k and a noiseless 1 Meg in parallel at the output
iin 0 out dc 0 ac 1
xstage out 0 stage
xwide out 0 0 rppd r=40k
xquiet out 0 0 rppd r=1meg noisy=0

.control
set sqrnoise
set filetype=binary
noise v(out) iin dec 10 1k 1meg 1
setplot noise1
write noise_density.raw all
setplot noise2
write noise_total.raw all
.endc
.end
