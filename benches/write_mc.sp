* write_mc.sp  sense of short pulse trains from mid-window, one mismatch sample
* ----------------------------------------------------------------------------

.param period = 20u
.param width = 10u
.param pulses = 5
.param edge = 100n
.param lag = 1u
.param tread = 20u

* a read, five -0.5 V pulses, a read, five +0.5 V pulses, a read; G is read at
* +0.5 V with S low
.param ta = tread
.param tb = {ta + pulses * period}
.param tc = {tb + tread}
.param td = {tc + pulses * period}
.param te = {td + tread}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}
VREAD p1 n pwl(0 0.5 {ta} 0.5 {ta+edge} 0 {tb} 0 {tb+edge} 0.5 {tc} 0.5 {tc+edge} 0 {td} 0 {td+edge} 0.5 {te} 0.5)
VINC p2 p1 pulse(0 -0.5 {ta} {edge} {edge} {width} {period} {pulses})
VDEC p3 p2 pulse(0 0.5 {tc} {edge} {edge} {width} {period} {pulses})
VP p p3 0
VS s 0 pulse(0 {vdd} {ta} {edge} {edge} {width} {period} {pulses})
VS2 s2 s pulse(0 {vdd} {tc} {edge} {edge} {width} {period} {pulses})
XDUT p n s2 vcm vdd 0 ib memcell
.ic v(xdut.hold) = {vmid}
.nodeset v(ib)={nsr_ibias} v(xdut.vbp)={nsr_vbp} v(xdut.tw)={nsr_tw} v(xdut.tf)={nsr_tf} v(xdut.fa)={nsr_fa}
+ v(xdut.e1)={nsr_e1} v(xdut.e2)={nsr_e2} v(xdut.e3)={nsr_e3} v(xdut.vc)={nsr_vc} v(xdut.vg)={nsr_vg} v(xdut.sm)={nsr_sm}
+ v(xdut.s1)={nsr_s1} v(xdut.s2)={nsr_s2} v(xdut.a)={nsr_a} v(xdut.b)={nsr_b} v(xdut.d1)={nsr_d1} v(xdut.d2)={nsr_d2}
+ v(xdut.z)={nsr_z} v(xdut.m)={nsr_m} v(xdut.f)={nsr_f} v(xdut.sb)={nsr_sb}
.csparam vmid = {vmid}

.csparam pulses = {pulses}
.csparam ta = {ta}
.csparam tc = {tc}
.csparam te = {te}
.tran 0.1u {te} 0 2u

.control
run
let ip = -i(VP)
let early = 1e-6
let t1 = ta - early
meas tran g0 find ip at=$&t1
meas tran h0 find v(xdut.hold) at=$&t1
let t1 = tc - early
meas tran g1 find ip at=$&t1
meas tran h1 find v(xdut.hold) at=$&t1
let t1 = te - early
meas tran g2 find ip at=$&t1
meas tran h2 find v(xdut.hold) at=$&t1
let wrong = (g1 le g0) + (g2 ge g1)
let up_pct = 100 * (g1 - g0) / g0
let down_pct = 100 * (g1 - g2) / g0
echo "wrong_way = $&wrong"
echo "up_pct = $&up_pct"
echo "down_pct = $&down_pct"

* state step of one pulse, for the hand figure of the write path
let up_mv = 1000 * (h1 - h0) / pulses
let down_mv = 1000 * (h1 - h2) / pulses
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"

* start state: hold node at the first time point, first G read
let h = v(xdut.hold)[1]
let g = g0 / 0.5
echo "w_hold_set = $&vmid" > start.txt
echo "w_hold_first = $&h" >> start.txt
echo "w_g_first = $&g" >> start.txt

* time points, for the bench budget
let points = length(time)
echo "write_mc time points: $&points"
.endc
.end
