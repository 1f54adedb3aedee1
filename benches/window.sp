* window.sp  conductance window and supply current at its ends
* ----------------------------------------------------------------------------

.param tprog = 2m
.param tmore = 1m
.param tread = 50u
.param edge = 100n
.param lag = 1u

* schedule: high end (-1 V), then low end (+1 V); at each end two reads and
* the supply current with 0 V, +1 V and -1 V across
.param ta = tprog
.param tb = {ta + tread}
.param tc = {tb + tmore}
.param td = {tc + tread}
.param te = {td + tread}
.param tf = {te + tread}
.param tg = {tf + tread}
.param th = {tg + tprog}
.param ti = {th + tread}
.param tj = {ti + tmore}
.param tk = {tj + tread}
.param tl = {tk + tread}
.param tm = {tl + tread}
.param tn = {tm + tread}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}
VP p n pwl(0 -1 {ta+lag} -1 {ta+lag+edge} 0.5 {tb} 0.5 {tb+edge} -1 {tc+lag} -1 {tc+lag+edge} 0.5
+ {td} 0.5 {td+edge} 0 {te} 0 {te+edge} 1 {tf} 1 {tf+edge} -1 {tg} -1 {tg+edge} 1 {th+lag} 1 {th+lag+edge} 0.5
+ {ti} 0.5 {ti+edge} 1 {tj+lag} 1 {tj+lag+edge} 0.5 {tk} 0.5 {tk+edge} 0 {tl} 0 {tl+edge} 1 {tm} 1 {tm+edge} -1 {tn} -1)
VS s 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {tb+lag} 0 {tb+lag+edge} {vdd} {tc} {vdd} {tc+edge} 0
+ {tg+lag} 0 {tg+lag+edge} {vdd} {th} {vdd} {th+edge} 0 {ti+lag} 0 {ti+lag+edge} {vdd} {tj} {vdd} {tj+edge} 0)
XDUT p n s vcm vdd 0 ib memcell

.csparam tb = {tb}
.csparam td = {td}
.csparam te = {te}
.csparam tf = {tf}
.csparam tg = {tg}
.csparam ti = {ti}
.csparam tk = {tk}
.csparam tl = {tl}
.csparam tm = {tm}
.csparam tn = {tn}
.tran 1u {tn} 0 5u

.control
run
let ip = -i(VP)
let idraw = -i(VDD) + abs(i(VCMREF))
let span = 10e-6

* conductance at each end, two reads apart
let t0 = tb - span
meas tran ihi1 avg ip from=$&t0 to=$&tb
let t0 = td - span
meas tran ihi avg ip from=$&t0 to=$&td
let t0 = ti - span
meas tran ilo1 avg ip from=$&t0 to=$&ti
let t0 = tk - span
meas tran ilo avg ip from=$&t0 to=$&tk
let gmax_gmin = ihi / ilo
let gmin_us = ilo / 0.5 * 1e6
let gmax_us = ihi / 0.5 * 1e6
let settle_pct = 100 * max(abs(ihi - ihi1) / abs(ihi), abs(ilo - ilo1) / abs(ilo))
echo "gmax_gmin = $&gmax_gmin"
echo "gmin_us = $&gmin_us"
echo "gmax_us = $&gmax_us"
echo "settle_pct = $&settle_pct"

* supply at each end with 0 V, +1 V and -1 V across
foreach stop te tf tg tl tm tn
  let t1 = $stop
  let t0 = t1 - span
  meas tran idd avg idraw from=$&t0 to=$&t1
  let ua = idd * 1e6
  echo "idd_ua = $&ua"
end

* time points, for the bench budget
let points = length(time)
echo "window time points: $&points"
.endc
.end
