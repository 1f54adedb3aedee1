* hold_state.sp  start of every bench that sets the hold node with .ic
* ----------------------------------------------------------------------------

* XR as mc_pair and write_mc start: S low, +0.5 V across
* XZ as read_lin's XMID starts: S low, 0 V across, read at +0.5 V from 1 us
* XW as hyst, zc_mc and read_lin's XLOW and XHIGH start: S high, 0 V across
* rising as a 1 V sine at 1 kHz
VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IBR vdd ibr {ibias}
CBR ibr 0 {cbias}
IBZ vdd ibz {ibias}
CBZ ibz 0 {cbias}
IBW vdd ibw {ibias}
CBW ibw 0 {cbias}
VLOW sl 0 0
VHIGH sh 0 {vdd}
VPR pr n 0.5
VPZ pz n pwl(0 0 1u 0 1.1u 0.5)
VPW pw n sin(0 1 1k)
XR pr n sl vcm vdd 0 ibr memcell
XZ pz n sl vcm vdd 0 ibz memcell
XW pw n sh vcm vdd 0 ibw memcell

.ic v(xr.hold) = {vmid} v(xz.hold) = {vmid} v(xw.hold) = {vmid}
.nodeset v(ibr)={nsr_ibias} v(xr.vbp)={nsr_vbp} v(xr.tw)={nsr_tw} v(xr.tf)={nsr_tf} v(xr.fa)={nsr_fa}
+ v(xr.e1)={nsr_e1} v(xr.e2)={nsr_e2} v(xr.e3)={nsr_e3} v(xr.vc)={nsr_vc} v(xr.vg)={nsr_vg} v(xr.sm)={nsr_sm}
+ v(xr.s1)={nsr_s1} v(xr.s2)={nsr_s2} v(xr.a)={nsr_a} v(xr.b)={nsr_b} v(xr.d1)={nsr_d1} v(xr.d2)={nsr_d2}
+ v(xr.z)={nsr_z} v(xr.m)={nsr_m} v(xr.f)={nsr_f} v(xr.sb)={nsr_sb}
.nodeset v(ibz)={nsh_ibias} v(xz.vbp)={nsh_vbp} v(xz.tw)={nsh_tw} v(xz.tf)={nsh_tf} v(xz.fa)={nsh_fa}
+ v(xz.e1)={nsh_e1} v(xz.e2)={nsh_e2} v(xz.e3)={nsh_e3} v(xz.vc)={nsh_vc} v(xz.vg)={nsh_vg} v(xz.sm)={nsh_sm}
+ v(xz.s1)={nsh_s1} v(xz.s2)={nsh_s2} v(xz.a)={nsh_a} v(xz.b)={nsh_b} v(xz.d1)={nsh_d1} v(xz.d2)={nsh_d2}
+ v(xz.z)={nsh_z} v(xz.m)={nsh_m} v(xz.f)={nsh_f} v(xz.sb)={nsh_sb}
.nodeset v(ibw)={nsw_ibias} v(xw.vbp)={nsw_vbp} v(xw.tw)={nsw_tw} v(xw.tf)={nsw_tf} v(xw.fa)={nsw_fa}
+ v(xw.e1)={nsw_e1} v(xw.e2)={nsw_e2} v(xw.e3)={nsw_e3} v(xw.vc)={nsw_vc} v(xw.vg)={nsw_vg} v(xw.sm)={nsw_sm}
+ v(xw.s1)={nsw_s1} v(xw.s2)={nsw_s2} v(xw.a)={nsw_a} v(xw.b)={nsw_b} v(xw.d1)={nsw_d1} v(xw.d2)={nsw_d2}
+ v(xw.z)={nsw_z} v(xw.m)={nsw_m} v(xw.f)={nsw_f} v(xw.sb)={nsw_sb}
.csparam vmid = {vmid}
.tran 1u 20u

.control
run
meas tran ir find i(VPR) at=19u
meas tran iz find i(VPZ) at=19u
let gr = -ir / 0.5
let gz = -iz / 0.5
let hr = v(xr.hold)[1]
let hz = v(xz.hold)[1]
let hw = v(xw.hold)[1]
echo "r_hold_set = $&vmid" > start.txt
echo "r_hold_first = $&hr" >> start.txt
echo "r_g_first = $&gr" >> start.txt
echo "z_hold_set = $&vmid" >> start.txt
echo "z_hold_first = $&hz" >> start.txt
echo "z_g_first = $&gz" >> start.txt
echo "w_hold_set = $&vmid" >> start.txt
echo "w_hold_first = $&hw" >> start.txt
let points = length(time)
echo "hold_state time points: $&points"
.endc
.end
