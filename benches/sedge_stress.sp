* sedge_stress.sp  S edges in one run: alternating trains of write pulses
* ----------------------------------------------------------------------------

* The write pulses of the pulse bench (0.5 V, 10 us at a 20 us period, S high
* while writing) and its read at +0.5 V with S low in the second half of
* every period, in alternating trains: first incremental pulses (P below N),
* then decs decremental ones (P above N), incs incremental ones, and so on.
* A decremental pulse moves the state about 1.56 times as far as an
* incremental one (112 and 72 pulses across the window in the typical pulse
* run), so the trains are 40 and 26 pulses long and the first is half of 40:
* the state swings about mid-window instead of running to one end. The cell
* starts from the nominal mid-window state with 0 V across and is read once
* before the first pulse. Each pulse drives two S edges, so the run drives
* 2 x pulses edges; an edge counts as completed once the run has passed the
* end of its ramp. A run that loses its time step ends early and prints the
* count it reached.
.param pulses = 1000
.param first = 20
.param incs = 40
.param decs = 26
.param period = 20u
.param width = 10u
.param edge = 100n
.param lag = 1u
.param t0 = 20u
.param tend = {t0 + pulses * period}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VN n 0 {vcm}
IB vdd ib {ibias}
CB ib 0 {cbias}

* write magnitude while S is high, times the sign of the train: -1 for an
* incremental train, +1 for a decremental one; the sign flips in the read
* half of a period, never during a write
VWR wr 0 pulse(0 0.5 {t0} {edge} {edge} {width} {period} {pulses})
VSG sg 0 pulse(-1 1 {t0 + first * period - lag} {edge} {edge} {decs * period - edge} {(incs + decs) * period})
BW pw n v = v(wr) * v(sg)
* the first read before the first pulse, then one read in every period
VRD0 pr pw pwl(0 0 {lag} 0 {lag + edge} 0.5 {t0 - lag} 0.5 {t0 - lag + edge} 0)
VRD p2 pr pulse(0 0.5 {t0 + width + lag} {edge} {edge} {period - width - 2 * lag} {period} {pulses})
VP p p2 0
VS s 0 pulse(0 {vdd} {t0} {edge} {edge} {width} {period} {pulses})
XDUT p n s vcm vdd 0 ib memcell

.ic v(xdut.hold) = {vmid}
.nodeset v(ib)={nsh_ibias} v(xdut.vbp)={nsh_vbp} v(xdut.tw)={nsh_tw} v(xdut.tf)={nsh_tf} v(xdut.fa)={nsh_fa}
+ v(xdut.e1)={nsh_e1} v(xdut.e2)={nsh_e2} v(xdut.e3)={nsh_e3} v(xdut.vc)={nsh_vc} v(xdut.vg)={nsh_vg} v(xdut.sm)={nsh_sm}
+ v(xdut.s1)={nsh_s1} v(xdut.s2)={nsh_s2} v(xdut.a)={nsh_a} v(xdut.b)={nsh_b} v(xdut.d1)={nsh_d1} v(xdut.d2)={nsh_d2}
+ v(xdut.z)={nsh_z} v(xdut.m)={nsh_m} v(xdut.f)={nsh_f} v(xdut.sb)={nsh_sb}

.csparam vmid = {vmid}
.csparam pulses = {pulses}
.csparam period = {period}
.csparam width = {width}
.csparam edge = {edge}
.csparam t0 = {t0}
.csparam lag = {lag}
.tran 0.1u {tend} 0 2u

.control
run
let ip = -i(VP)
let tlast = time[length(time) - 1]

* edges whose ramp has ended by the last time point: the k-th rising edge
* ends at t0 + k period + edge, the k-th falling one a width and an edge later
let rises = floor((tlast - t0 - edge) / period + 1e-9) + 1
let falls = floor((tlast - t0 - 2 * edge - width) / period + 1e-9) + 1
if rises < 0
  let rises = 0
end
if rises > pulses
  let rises = pulses
end
if falls < 0
  let falls = 0
end
if falls > pulses
  let falls = pulses
end
let done = rises + falls
let driven = 2 * pulses
let missed = driven - done
echo "edges_completed = $&done"
echo "edges_driven = $&driven"
echo "edges_missed = $&missed"
echo "sedge_stress ended at $&tlast s"

* the state's range over the run, from the hold node
let hold = v(xdut.hold)
let least = vecmin(hold)
let most = vecmax(hold)
echo "hold_least = $&least"
echo "hold_most = $&most"

* start figures for state_post.py: the hold node at the first time point and
* the first G read at +0.5 V, before the first pulse
let t1 = t0 - 2 * lag
meas tran ifirst find ip at=$&t1
let gfirst = ifirst / 0.5
let hfirst = v(xdut.hold)[1]
echo "c_hold_set = $&vmid" > start.txt
echo "c_hold_first = $&hfirst" >> start.txt
echo "c_g_first = $&gfirst" >> start.txt

let points = length(time)
echo "sedge_stress time points: $&points"
.endc
.end
