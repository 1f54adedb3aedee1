* read_lin.sp  terminal current against G times V at three states, S low
* ----------------------------------------------------------------------------

.param tprog = 2m
.param tread = 50u
.param edge = 100n
.param lag = 1u

* Three cells: XLOW is programmed to the low end and XHIGH to the high end
* with S high, and XMID starts from the nominal mid-window state. Each is then
* read with S low at +0.5 V and at the other seven voltages, one plateau each.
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
VPROGL pl r pwl(0 1 {ta} 1 {ta+edge} 0)
VPROGH ph r pwl(0 -1 {ta} -1 {ta+edge} 0)
VS s 0 pwl(0 {vdd} {ta-lag} {vdd} {ta-lag+edge} 0)
VPL pl2 pl 0
VPH ph2 ph 0
VPM r2 r 0
VSLOW sl 0 0
XLOW pl2 n s vcm vdd 0 ibl memcell
XHIGH ph2 n s vcm vdd 0 ibh memcell
XMID r2 n sl vcm vdd 0 ibm memcell
.ic v(xmid.hold) = {vmid}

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
.endc
.end
