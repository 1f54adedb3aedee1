* retention.sp  drift of G over 10 ms in hold, three states, three voltages
* ----------------------------------------------------------------------------

.param tprog = 2m
.param thold = 10m
.param tread = 20u
.param tcomp = 2u
.param edge = 100n
.param lag = 1u

* states high, low and mid; each is programmed, read at +0.5 V with S high
* after an equal time at -0.5 V, held with S low, and read again
.param p0 = tprog
.param o0 = {p0 + 2 * tcomp}
.param r0 = {o0 + thold}
.param e0 = {r0 + tread}
.param p1 = {e0 + tprog}
.param o1 = {p1 + 2 * tcomp}
.param r1 = {o1 + thold}
.param e1 = {r1 + tread}
.param m2 = {e1 + tprog}
.param p2 = {m2 + tmid}
.param o2 = {p2 + 2 * tcomp}
.param r2 = {o2 + thold}
.param e2 = {r2 + tread}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IBZ vdd ibz {ibias}
CBZ ibz 0 {cbias}
IBP vdd ibp {ibias}
CBP ibp 0 {cbias}
IBN vdd ibn {ibias}
CBN ibn 0 {cbias}
VW w n pwl(0 -1 {p0} -1 {p0+edge} -0.5 {p0+tcomp} -0.5 {p0+tcomp+edge} 0.5 {o0+lag} 0.5 {o0+lag+edge} 0
+ {r0} 0 {r0+edge} 0.5 {e0} 0.5 {e0+edge} 1 {p1} 1 {p1+edge} -0.5 {p1+tcomp} -0.5 {p1+tcomp+edge} 0.5
+ {o1+lag} 0.5 {o1+lag+edge} 0 {r1} 0 {r1+edge} 0.5 {e1} 0.5 {e1+edge} 1 {m2} 1 {m2+edge} -1 {p2} -1
+ {p2+edge} -0.5 {p2+tcomp} -0.5 {p2+tcomp+edge} 0.5 {o2+lag} 0.5 {o2+lag+edge} 0 {r2} 0 {r2+edge} 0.5 {e2} 0.5)
VS s 0 pwl(0 {vdd} {o0} {vdd} {o0+edge} 0 {e0} 0 {e0+edge} {vdd} {o1} {vdd} {o1+edge} 0 {e1} 0 {e1+edge} {vdd}
+ {o2} {vdd} {o2+edge} 0)

* one cell for each voltage across it in hold
VHZERO pz w 0
VHPOS pp w pwl(0 0 {o0+lag} 0 {o0+lag+edge} 0.5 {r0} 0.5 {r0+edge} 0 {o1+lag} 0 {o1+lag+edge} 0.5 {r1} 0.5
+ {r1+edge} 0 {o2+lag} 0 {o2+lag+edge} 0.5 {r2} 0.5 {r2+edge} 0)
VHNEG pn w pwl(0 0 {o0+lag} 0 {o0+lag+edge} -0.5 {r0} -0.5 {r0+edge} 0 {o1+lag} 0 {o1+lag+edge} -0.5 {r1} -0.5
+ {r1+edge} 0 {o2+lag} 0 {o2+lag+edge} -0.5 {r2} -0.5 {r2+edge} 0)
XZERO pz n s vcm vdd 0 ibz memcell
XPOS pp n s vcm vdd 0 ibp memcell
XNEG pn n s vcm vdd 0 ibn memcell

.csparam o0 = {o0}
.csparam e0 = {e0}
.csparam o1 = {o1}
.csparam e1 = {e1}
.csparam o2 = {o2}
.csparam e2 = {e2}
.tran 1u {e2} 0 10u

.control
run
let zero = -i(VHZERO) / 0.5
let pos = -i(VHPOS) / 0.5
let neg = -i(VHNEG) / 0.5
let early = 0.1e-6
let late = 1e-6

* high: before S opens, and after the hold
let t1 = o0 - early
let t2 = e0 - late
meas tran high_zero_before find zero at=$&t1
meas tran high_zero_after find zero at=$&t2
meas tran high_pos_before find pos at=$&t1
meas tran high_pos_after find pos at=$&t2
meas tran high_neg_before find neg at=$&t1
meas tran high_neg_after find neg at=$&t2

* low: before S opens, and after the hold
let t1 = o1 - early
let t2 = e1 - late
meas tran low_zero_before find zero at=$&t1
meas tran low_zero_after find zero at=$&t2
meas tran low_pos_before find pos at=$&t1
meas tran low_pos_after find pos at=$&t2
meas tran low_neg_before find neg at=$&t1
meas tran low_neg_after find neg at=$&t2

* mid: before S opens, and after the hold
let t1 = o2 - early
let t2 = e2 - late
meas tran mid_zero_before find zero at=$&t1
meas tran mid_zero_after find zero at=$&t2
meas tran mid_pos_before find pos at=$&t1
meas tran mid_pos_after find pos at=$&t2
meas tran mid_neg_before find neg at=$&t1
meas tran mid_neg_after find neg at=$&t2

let gmin = low_zero_before
let gmax = high_zero_before
echo "gmin = $&gmin" > retention.txt
echo "gmax = $&gmax" >> retention.txt
foreach case high_zero high_pos high_neg
  let before = {$case}_before
  let after = {$case}_after
  echo "{$case}_before = $&before" >> retention.txt
  echo "{$case}_after = $&after" >> retention.txt
end
foreach case low_zero low_pos low_neg
  let before = {$case}_before
  let after = {$case}_after
  echo "{$case}_before = $&before" >> retention.txt
  echo "{$case}_after = $&after" >> retention.txt
end
foreach case mid_zero mid_pos mid_neg
  let before = {$case}_before
  let after = {$case}_after
  echo "{$case}_before = $&before" >> retention.txt
  echo "{$case}_after = $&after" >> retention.txt
end

* time points, for the bench budget
let points = length(time)
echo "retention time points: $&points"
.endc
.end
