* zc_mc.sp  zero crossings of the 1 kHz loop, one mismatch sample
* ----------------------------------------------------------------------------

.param freq = 1k

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}
VP p n sin(0 1 {freq})
VS s 0 {vdd}
XDUT p n s vcm vdd 0 ib memcell
* KLU solves the matrix. With the default sparse solver the operating point
* of some ff_cold mismatch samples does not converge, and ngspice's transient
* fallback then drops the .ic of the hold node.
.options klu
.ic v(xdut.hold) = {vmid}

* two periods in steps of at most 1 us, about 2,000 time points
.tran 1u {2 / freq} 0 1u

.control
set wr_singlescale
set wr_vecnames
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_1k.txt vd ip
let points = length(time)
echo "zc_mc time points: $&points"
.endc
.end
