* mc_pair.sp  G mismatch of two cells held at the nominal mid-window state
* ----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IBA vdd iba {ibias}
CBA iba 0 {cbias}
IBB vdd ibb {ibias}
CBB ibb 0 {cbias}
VS s 0 0
VPA pa n 0.5
VPB pb n 0.5
XA pa n s vcm vdd 0 iba memcell
XB pb n s vcm vdd 0 ibb memcell

* state set on the hold nodes; the other nets start from the hints
.ic v(xa.hold) = {vmid} v(xb.hold) = {vmid}
.nodeset v(iba)={nsr_ibias} v(xa.vbp)={nsr_vbp} v(xa.tw)={nsr_tw} v(xa.tf)={nsr_tf} v(xa.fa)={nsr_fa}
+ v(xa.e1)={nsr_e1} v(xa.e2)={nsr_e2} v(xa.e3)={nsr_e3} v(xa.vc)={nsr_vc} v(xa.vg)={nsr_vg} v(xa.sm)={nsr_sm}
+ v(xa.s1)={nsr_s1} v(xa.s2)={nsr_s2} v(xa.a)={nsr_a} v(xa.b)={nsr_b} v(xa.d1)={nsr_d1} v(xa.d2)={nsr_d2}
+ v(xa.z)={nsr_z} v(xa.m)={nsr_m} v(xa.f)={nsr_f} v(xa.sb)={nsr_sb}
.nodeset v(ibb)={nsr_ibias} v(xb.vbp)={nsr_vbp} v(xb.tw)={nsr_tw} v(xb.tf)={nsr_tf} v(xb.fa)={nsr_fa}
+ v(xb.e1)={nsr_e1} v(xb.e2)={nsr_e2} v(xb.e3)={nsr_e3} v(xb.vc)={nsr_vc} v(xb.vg)={nsr_vg} v(xb.sm)={nsr_sm}
+ v(xb.s1)={nsr_s1} v(xb.s2)={nsr_s2} v(xb.a)={nsr_a} v(xb.b)={nsr_b} v(xb.d1)={nsr_d1} v(xb.d2)={nsr_d2}
+ v(xb.z)={nsr_z} v(xb.m)={nsr_m} v(xb.f)={nsr_f} v(xb.sb)={nsr_sb}
.csparam vmid = {vmid}
.tran 0.1u 20u

.control
run
meas tran ia find i(VPA) at=19u
meas tran ib find i(VPB) at=19u
let dg_pct = 200 * (ia - ib) / (ia + ib)
let ga_us = -ia / 0.5 * 1e6
echo "dg_pct = $&dg_pct"
echo "ga_us = $&ga_us"

* start state: hold node at the first time point, first G read
let ha = v(xa.hold)[1]
let hb = v(xb.hold)[1]
let ga = -ia / 0.5
let gb = -ib / 0.5
echo "a_hold_set = $&vmid" > start.txt
echo "a_hold_first = $&ha" >> start.txt
echo "a_g_first = $&ga" >> start.txt
echo "b_hold_set = $&vmid" >> start.txt
echo "b_hold_first = $&hb" >> start.txt
echo "b_g_first = $&gb" >> start.txt

* time points, for the bench budget
let points = length(time)
echo "mc_pair time points: $&points"
.endc
.end
