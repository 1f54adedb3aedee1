* hyst.sp  pinched hysteresis at 1, 1.5, 5 and 10 kHz from mid-window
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

* each frequency starts from the nominal mid-window state
.ic v(xdut.hold) = {vmid}
.tran {0.5m / freq} {2 / freq}

.control
set wr_singlescale
set wr_vecnames
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_1k.txt vd ip

alterparam freq = 1.5k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_1k5.txt vd ip

alterparam freq = 5k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_5k.txt vd ip

alterparam freq = 10k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_10k.txt vd ip
.endc
.end
