* pulse.sp  0.5 V, 10 us pulses at a 20 us period, incremental then decremental
* ----------------------------------------------------------------------------

.param tprog = 2m
.param tread = 50u
.param pulses = 200
.param period = 20u
.param width = 10u
.param edge = 100n
.param lag = 1u

* The cell is programmed to the high end and to the low end, then takes the
* incremental train, is programmed to the high end again and takes the
* decremental train. G is read at +0.5 V with S low after each programming
* and in the second half of every period.
.param ta = tprog
.param tb = {ta + tread}
.param tc = {tb + tprog}
.param td = {tc + tread}
.param tinc = td
.param te = {tinc + pulses * period}
.param tf = {te + tprog}
.param tdec = {tf + tread}
.param tend = {tdec + pulses * period}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}

* programming and its reads
VPROG p1 n pwl(0 -1 {ta+lag} -1 {ta+lag+edge} 0.5 {tb} 0.5 {tb+edge} 1 {tc+lag} 1 {tc+lag+edge} 0.5 {td} 0.5
+ {td+edge} 0 {te} 0 {te+edge} -1 {tf+lag} -1 {tf+lag+edge} 0.5 {tdec} 0.5 {tdec+edge} 0)
VSPROG s1 0 pwl(0 {vdd} {ta} {vdd} {ta+edge} 0 {tb+lag} 0 {tb+lag+edge} {vdd} {tc} {vdd} {tc+edge} 0
+ {te+lag} 0 {te+lag+edge} {vdd} {tf} {vdd} {tf+edge} 0)

* trains of write pulses, each followed by a read in the same period
VINC p2 p1 pulse(0 -0.5 {tinc} {edge} {edge} {width} {period} {pulses})
VDEC p3 p2 pulse(0 0.5 {tdec} {edge} {edge} {width} {period} {pulses})
VRINC p4 p3 pulse(0 0.5 {tinc+width+lag} {edge} {edge} {period-width-2*lag} {period} {pulses})
VRDEC p5 p4 pulse(0 0.5 {tdec+width+lag} {edge} {edge} {period-width-2*lag} {period} {pulses})
VP p p5 0
VSINC s2 s1 pulse(0 {vdd} {tinc} {edge} {edge} {width} {period} {pulses})
VSDEC s s2 pulse(0 {vdd} {tdec} {edge} {edge} {width} {period} {pulses})
XDUT p n s vcm vdd 0 ib memcell

.csparam tb = {tb}
.csparam td = {td}
.csparam tinc = {tinc}
.csparam tdec = {tdec}
.csparam pulses = {pulses}
.csparam period = {period}
.tran 0.1u {tend} 0 2u

.control
run
let ip = -i(VP)
let early = 1e-6

* window ends, programmed in this run
let t1 = tb - early
meas tran ihi find ip at=$&t1
let t1 = td - early
meas tran ilo find ip at=$&t1
let gmax = ihi / 0.5
let gmin = ilo / 0.5
echo "gmin = $&gmin" > pulse_ends.txt
echo "gmax = $&gmax" >> pulse_ends.txt

* one read before each train and one after every pulse
let t1 = tdec - early
meas tran istart find ip at=$&t1
let gstart = istart / 0.5
echo "g" > pulse_inc.txt
echo "$&gmin" >> pulse_inc.txt
echo "g" > pulse_dec.txt
echo "$&gstart" >> pulse_dec.txt
let k = 0
while k < pulses
  let t1 = tinc + (k + 1) * period - 2 * early
  meas tran iread find ip at=$&t1
  let gread = iread / 0.5
  echo "$&gread" >> pulse_inc.txt
  let t1 = tdec + (k + 1) * period - 2 * early
  meas tran iread find ip at=$&t1
  let gread = iread / 0.5
  echo "$&gread" >> pulse_dec.txt
  let k = k + 1
end

* time points, for the bench budget
let points = length(time)
echo "pulse time points: $&points"
.endc
.end
