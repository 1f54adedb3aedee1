* read_lin.sp  terminal current against G times V at three states, S low
* ----------------------------------------------------------------------------

.param tprog = 2m
.param tread = 50u
.param edge = 100n
.param lag = 1u

* Three cells start from the nominal mid-window state with 0 V across. XLOW
* is programmed to the low end and XHIGH to the high end with S high, and XMID
* is held. Each is then read with S low at +0.5 V and at the other seven
* voltages, one plateau each.
.param ta = tprog
.param t1 = {ta + tread}
.param t2 = {t1 + tread}
.param t3 = {t2 + tread}
.param t4 = {t3 + tread}
.param t5 = {t4 + tread}
.param t6 = {t5 + tread}
.param t7 = {t6 + tread}
.param t8 = {t7 + tread}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IBL vdd ibl {ibias}
CBL ibl 0 {cbias}
IBM vdd ibm {ibias}
CBM ibm 0 {cbias}
IBH vdd ibh {ibias}
CBH ibh 0 {cbias}

* one read sequence, after programming
VREAD r n pwl(0 0 {ta+lag} 0 {ta+lag+edge} 0.5 {t1} 0.5 {t1+edge} 0.1 {t2} 0.1 {t2+edge} 0.25 {t3} 0.25
+ {t3+edge} 1 {t4} 1 {t4+edge} -0.1 {t5} -0.1 {t5+edge} -0.25 {t6} -0.25 {t6+edge} -0.5 {t7} -0.5
+ {t7+edge} -1 {t8} -1)
VPROGL pl r pwl(0 0 {lag} 0 {lag+edge} 1 {ta} 1 {ta+edge} 0)
VPROGH ph r pwl(0 0 {lag} 0 {lag+edge} -1 {ta} -1 {ta+edge} 0)
VS s 0 pwl(0 {vdd} {ta-lag} {vdd} {ta-lag+edge} 0)
VPL pl2 pl 0
VPH ph2 ph 0
VPM r2 r 0
VSLOW sl 0 0
XLOW pl2 n s vcm vdd 0 ibl memcell
XHIGH ph2 n s vcm vdd 0 ibh memcell
XMID r2 n sl vcm vdd 0 ibm memcell
.ic v(xlow.hold) = {vmid} v(xmid.hold) = {vmid} v(xhigh.hold) = {vmid}
.nodeset v(ibl)={nsw_ibias} v(xlow.vbp)={nsw_vbp} v(xlow.tw)={nsw_tw} v(xlow.tf)={nsw_tf} v(xlow.fa)={nsw_fa}
+ v(xlow.e1)={nsw_e1} v(xlow.e2)={nsw_e2} v(xlow.e3)={nsw_e3} v(xlow.vc)={nsw_vc} v(xlow.vg)={nsw_vg} v(xlow.sm)={nsw_sm}
+ v(xlow.s1)={nsw_s1} v(xlow.s2)={nsw_s2} v(xlow.a)={nsw_a} v(xlow.b)={nsw_b} v(xlow.d1)={nsw_d1} v(xlow.d2)={nsw_d2}
+ v(xlow.z)={nsw_z} v(xlow.m)={nsw_m} v(xlow.f)={nsw_f} v(xlow.sb)={nsw_sb}
.nodeset v(ibh)={nsw_ibias} v(xhigh.vbp)={nsw_vbp} v(xhigh.tw)={nsw_tw} v(xhigh.tf)={nsw_tf} v(xhigh.fa)={nsw_fa}
+ v(xhigh.e1)={nsw_e1} v(xhigh.e2)={nsw_e2} v(xhigh.e3)={nsw_e3} v(xhigh.vc)={nsw_vc} v(xhigh.vg)={nsw_vg} v(xhigh.sm)={nsw_sm}
+ v(xhigh.s1)={nsw_s1} v(xhigh.s2)={nsw_s2} v(xhigh.a)={nsw_a} v(xhigh.b)={nsw_b} v(xhigh.d1)={nsw_d1} v(xhigh.d2)={nsw_d2}
+ v(xhigh.z)={nsw_z} v(xhigh.m)={nsw_m} v(xhigh.f)={nsw_f} v(xhigh.sb)={nsw_sb}
.nodeset v(ibm)={nsh_ibias} v(xmid.vbp)={nsh_vbp} v(xmid.tw)={nsh_tw} v(xmid.tf)={nsh_tf} v(xmid.fa)={nsh_fa}
+ v(xmid.e1)={nsh_e1} v(xmid.e2)={nsh_e2} v(xmid.e3)={nsh_e3} v(xmid.vc)={nsh_vc} v(xmid.vg)={nsh_vg} v(xmid.sm)={nsh_sm}
+ v(xmid.s1)={nsh_s1} v(xmid.s2)={nsh_s2} v(xmid.a)={nsh_a} v(xmid.b)={nsh_b} v(xmid.d1)={nsh_d1} v(xmid.d2)={nsh_d2}
+ v(xmid.z)={nsh_z} v(xmid.m)={nsh_m} v(xmid.f)={nsh_f} v(xmid.sb)={nsh_sb}
.csparam vmid = {vmid}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam t7 = {t7}
.csparam t8 = {t8}
.tran 1u {t8} 0 5u

.control
run
let span = 10e-6
let ilow = -i(VPL)
let ihigh = -i(VPH)
let imid = -i(VPM)
let vmidcell = v(r2) - v(n)
echo "state v i" > read_lin.txt
foreach stop t1 t2 t3 t4 t5 t6 t7 t8
  let tstop = $stop
  let tstart = tstop - span
  meas tran vread avg vmidcell from=$&tstart to=$&tstop
  meas tran iread avg ilow from=$&tstart to=$&tstop
  echo "low $&vread $&iread" >> read_lin.txt
  meas tran iread avg imid from=$&tstart to=$&tstop
  echo "mid $&vread $&iread" >> read_lin.txt
  meas tran iread avg ihigh from=$&tstart to=$&tstop
  echo "high $&vread $&iread" >> read_lin.txt
end

* start state: hold nodes at the first time point, first G read of XMID
let h = v(xmid.hold)[1]
let tstart = t1 - span
meas tran iread avg imid from=$&tstart to=$&t1
let g = iread / 0.5
echo "mid_hold_set = $&vmid" > start.txt
echo "mid_hold_first = $&h" >> start.txt
echo "mid_g_first = $&g" >> start.txt
let h = v(xlow.hold)[1]
echo "low_hold_set = $&vmid" >> start.txt
echo "low_hold_first = $&h" >> start.txt
let h = v(xhigh.hold)[1]
echo "high_hold_set = $&vmid" >> start.txt
echo "high_hold_first = $&h" >> start.txt

* time points, for the bench budget
let points = length(time)
echo "read_lin time points: $&points"
.endc
.end
