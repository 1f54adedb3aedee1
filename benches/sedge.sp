* sedge.sp  G change when S rises with 0 V across, after a long hold at each end
* ----------------------------------------------------------------------------

.param tprog = 2m
.param thold = 1m
.param tpulse = 1u
.param tread = 20u
.param edge = 100n
.param lag = 1u

* high end, held at +0.5 V; low end, held at -0.5 V: in hold the write stage
* pushes Z towards the far clamp unless Z follows the state
.param ta = tprog
.param tb = {ta + thold}
.param tc = {tb + tpulse + 2 * lag}
.param td = {tc + tread}
.param te = {td + tprog}
.param tf = {te + thold}
.param tg = {tf + tpulse + 2 * lag}
.param th = {tg + tread}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}
VP p n pwl(0 -1 {ta+lag} -1 {ta+lag+edge} 0.5 {tb} 0.5 {tb+edge} 0 {tc-lag} 0 {tc-lag+edge} 0.5 {td} 0.5
+ {td+edge} 1 {te+lag} 1 {te+lag+edge} -0.5 {tf} -0.5 {tf+edge} 0 {tg-lag} 0 {tg-lag+edge} -0.5 {th} -0.5)
VS s 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {tb+lag} 0 {tb+lag+edge} {vdd} {tb+lag+tpulse} {vdd}
+ {tb+lag+tpulse+edge} 0 {td} 0 {td+edge} {vdd} {te} {vdd} {te+edge} 0 {tf+lag} 0 {tf+lag+edge} {vdd}
+ {tf+lag+tpulse} {vdd} {tf+lag+tpulse+edge} 0)
XDUT p n s vcm vdd 0 ib memcell

.csparam tb = {tb}
.csparam td = {td}
.csparam tf = {tf}
.csparam th = {th}
.tran 0.1u {th} 0 5u

.control
run
let ip = -i(VP)
let early = 1e-6
let t1 = tb - early
meas tran high_before find ip at=$&t1
let t1 = td - early
meas tran high_after find ip at=$&t1
let t1 = tf - early
meas tran low_before find ip at=$&t1
let t1 = th - early
meas tran low_after find ip at=$&t1

* G from +0.5 V at the high end and -0.5 V at the low end
let gmax = high_before / 0.5
let gmin = low_before / -0.5
let high_pct = 100 * abs(high_after - high_before) / 0.5 / (gmax - gmin)
let low_pct = 100 * abs(low_after - low_before) / 0.5 / (gmax - gmin)
echo "dump_pct = $&high_pct"
echo "dump_pct = $&low_pct"

* time points, for the bench budget
let points = length(time)
echo "sedge time points: $&points"
.endc
.end
