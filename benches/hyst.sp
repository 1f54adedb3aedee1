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
.nodeset v(ib)={nsw_ibias} v(xdut.vbp)={nsw_vbp} v(xdut.tw)={nsw_tw} v(xdut.tf)={nsw_tf} v(xdut.fa)={nsw_fa}
+ v(xdut.e1)={nsw_e1} v(xdut.e2)={nsw_e2} v(xdut.e3)={nsw_e3} v(xdut.vc)={nsw_vc} v(xdut.vg)={nsw_vg} v(xdut.sm)={nsw_sm}
+ v(xdut.s1)={nsw_s1} v(xdut.s2)={nsw_s2} v(xdut.a)={nsw_a} v(xdut.b)={nsw_b} v(xdut.d1)={nsw_d1} v(xdut.d2)={nsw_d2}
+ v(xdut.z)={nsw_z} v(xdut.m)={nsw_m} v(xdut.f)={nsw_f} v(xdut.sb)={nsw_sb}
.csparam vmid = {vmid}
.tran {0.5m / freq} {2 / freq}

.control
set wr_singlescale
set wr_vecnames
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_1k.txt vd ip
let h = v(xdut.hold)[1]
echo "f1k_hold_set = $&vmid" > start.txt
echo "f1k_hold_first = $&h" >> start.txt
let points = length(time)
echo "hyst 1k time points: $&points"

alterparam freq = 1.5k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_1k5.txt vd ip
let h = v(xdut.hold)[1]
echo "f1k5_hold_set = $&vmid" >> start.txt
echo "f1k5_hold_first = $&h" >> start.txt
let points = length(time)
echo "hyst 1k5 time points: $&points"

alterparam freq = 5k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_5k.txt vd ip
let h = v(xdut.hold)[1]
echo "f5k_hold_set = $&vmid" >> start.txt
echo "f5k_hold_first = $&h" >> start.txt
let points = length(time)
echo "hyst 5k time points: $&points"

alterparam freq = 10k
reset
run
let vd = v(p) - v(n)
let ip = -i(VP)
wrdata hyst_10k.txt vd ip
let h = v(xdut.hold)[1]
echo "f10k_hold_set = $&vmid" >> start.txt
echo "f10k_hold_first = $&h" >> start.txt
let points = length(time)
echo "hyst 10k time points: $&points"
.endc
.end
