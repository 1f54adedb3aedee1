* array.sp  2x2 array: checkerboard and its inverse, a whole column at a time
* ----------------------------------------------------------------------------

.param tprog = 2m
.param tread = 20u
.param edge = 100n

* six writes, each followed by a read of row 1 and one of row 2 with S low:
* all cells low, all high, checkerboard column 1 and 2, inverse column 1 and 2
.param a0 = {0 * (tprog + 2 * tread)}
.param a1 = {1 * (tprog + 2 * tread)}
.param a2 = {2 * (tprog + 2 * tread)}
.param a3 = {3 * (tprog + 2 * tread)}
.param a4 = {4 * (tprog + 2 * tread)}
.param a5 = {5 * (tprog + 2 * tread)}
.param tend = {6 * (tprog + 2 * tread)}

VDD vdd 0 {vdd}
VCMREF vcm 0 {vcm}
VC1 c1 0 {vcm}
VC2 c2 0 {vcm}
VR1 r1 c0 pwl(0 1 {a0+tprog} 1 {a0+tprog+edge} 0.5 {a0+tprog+tread} 0.5 {a0+tprog+tread+edge} 0 {a0+tprog+2*tread} 0 {a1+edge} -1 {a1+tprog} -1
+ {a1+tprog+edge} 0.5 {a1+tprog+tread} 0.5 {a1+tprog+tread+edge} 0 {a1+tprog+2*tread} 0 {a2+edge} -1 {a2+tprog} -1 {a2+tprog+edge} 0.5 {a2+tprog+tread} 0.5
+ {a2+tprog+tread+edge} 0 {a2+tprog+2*tread} 0 {a3+edge} 1 {a3+tprog} 1 {a3+tprog+edge} 0.5 {a3+tprog+tread} 0.5 {a3+tprog+tread+edge} 0 {a3+tprog+2*tread} 0
+ {a4+edge} 1 {a4+tprog} 1 {a4+tprog+edge} 0.5 {a4+tprog+tread} 0.5 {a4+tprog+tread+edge} 0 {a4+tprog+2*tread} 0 {a5+edge} -1 {a5+tprog} -1
+ {a5+tprog+edge} 0.5 {a5+tprog+tread} 0.5 {a5+tprog+tread+edge} 0 {a5+tprog+2*tread} 0)
VR2 r2 c0 pwl(0 1 {a0+tprog} 1 {a0+tprog+edge} 0 {a0+tprog+tread} 0 {a0+tprog+tread+edge} 0.5 {a0+tprog+2*tread} 0.5 {a1+edge} -1 {a1+tprog} -1
+ {a1+tprog+edge} 0 {a1+tprog+tread} 0 {a1+tprog+tread+edge} 0.5 {a1+tprog+2*tread} 0.5 {a2+edge} 1 {a2+tprog} 1 {a2+tprog+edge} 0 {a2+tprog+tread} 0
+ {a2+tprog+tread+edge} 0.5 {a2+tprog+2*tread} 0.5 {a3+edge} -1 {a3+tprog} -1 {a3+tprog+edge} 0 {a3+tprog+tread} 0 {a3+tprog+tread+edge} 0.5 {a3+tprog+2*tread} 0.5
+ {a4+edge} -1 {a4+tprog} -1 {a4+tprog+edge} 0 {a4+tprog+tread} 0 {a4+tprog+tread+edge} 0.5 {a4+tprog+2*tread} 0.5 {a5+edge} 1 {a5+tprog} 1
+ {a5+tprog+edge} 0 {a5+tprog+tread} 0 {a5+tprog+tread+edge} 0.5 {a5+tprog+2*tread} 0.5)
VC0 c0 0 {vcm}
IB11 vdd ib11 {ibias}
CB11 ib11 0 {cbias}
IB12 vdd ib12 {ibias}
CB12 ib12 0 {cbias}
IB21 vdd ib21 {ibias}
CB21 ib21 0 {cbias}
IB22 vdd ib22 {ibias}
CB22 ib22 0 {cbias}
VS1 s1 0 pwl(0 {1*vdd} {a0+tprog} {1*vdd} {a0+tprog+edge} {0*vdd} {a0+tprog+tread} {0*vdd} {a0+tprog+tread+edge} {0*vdd} {a0+tprog+2*tread} {0*vdd} {a1+edge} {1*vdd} {a1+tprog} {1*vdd}
+ {a1+tprog+edge} {0*vdd} {a1+tprog+tread} {0*vdd} {a1+tprog+tread+edge} {0*vdd} {a1+tprog+2*tread} {0*vdd} {a2+edge} {1*vdd} {a2+tprog} {1*vdd} {a2+tprog+edge} {0*vdd} {a2+tprog+tread} {0*vdd}
+ {a2+tprog+tread+edge} {0*vdd} {a2+tprog+2*tread} {0*vdd} {a3+edge} {0*vdd} {a3+tprog} {0*vdd} {a3+tprog+edge} {0*vdd} {a3+tprog+tread} {0*vdd} {a3+tprog+tread+edge} {0*vdd} {a3+tprog+2*tread} {0*vdd}
+ {a4+edge} {1*vdd} {a4+tprog} {1*vdd} {a4+tprog+edge} {0*vdd} {a4+tprog+tread} {0*vdd} {a4+tprog+tread+edge} {0*vdd} {a4+tprog+2*tread} {0*vdd} {a5+edge} {0*vdd} {a5+tprog} {0*vdd}
+ {a5+tprog+edge} {0*vdd} {a5+tprog+tread} {0*vdd} {a5+tprog+tread+edge} {0*vdd} {a5+tprog+2*tread} {0*vdd})
VS2 s2 0 pwl(0 {1*vdd} {a0+tprog} {1*vdd} {a0+tprog+edge} {0*vdd} {a0+tprog+tread} {0*vdd} {a0+tprog+tread+edge} {0*vdd} {a0+tprog+2*tread} {0*vdd} {a1+edge} {1*vdd} {a1+tprog} {1*vdd}
+ {a1+tprog+edge} {0*vdd} {a1+tprog+tread} {0*vdd} {a1+tprog+tread+edge} {0*vdd} {a1+tprog+2*tread} {0*vdd} {a2+edge} {0*vdd} {a2+tprog} {0*vdd} {a2+tprog+edge} {0*vdd} {a2+tprog+tread} {0*vdd}
+ {a2+tprog+tread+edge} {0*vdd} {a2+tprog+2*tread} {0*vdd} {a3+edge} {1*vdd} {a3+tprog} {1*vdd} {a3+tprog+edge} {0*vdd} {a3+tprog+tread} {0*vdd} {a3+tprog+tread+edge} {0*vdd} {a3+tprog+2*tread} {0*vdd}
+ {a4+edge} {0*vdd} {a4+tprog} {0*vdd} {a4+tprog+edge} {0*vdd} {a4+tprog+tread} {0*vdd} {a4+tprog+tread+edge} {0*vdd} {a4+tprog+2*tread} {0*vdd} {a5+edge} {1*vdd} {a5+tprog} {1*vdd}
+ {a5+tprog+edge} {0*vdd} {a5+tprog+tread} {0*vdd} {a5+tprog+tread+edge} {0*vdd} {a5+tprog+2*tread} {0*vdd})
X11 r1 c1 s1 vcm vdd 0 ib11 memcell
X12 r1 c2 s2 vcm vdd 0 ib12 memcell
X21 r2 c1 s1 vcm vdd 0 ib21 memcell
X22 r2 c2 s2 vcm vdd 0 ib22 memcell

.csparam a0 = {a0}
.csparam a1 = {a1}
.csparam a2 = {a2}
.csparam a3 = {a3}
.csparam a4 = {a4}
.csparam a5 = {a5}
.csparam tprog = {tprog}
.csparam tread = {tread}
.tran 1u {tend} 0 10u

.control
run
let late = 1e-6
let g1 = i(VC1) / 0.5
let g2 = i(VC2) / 0.5

* every cell after every write: row 1 in the first read, row 2 in the second
foreach k 0 1 2 3 4 5
  let t1 = a$k + tprog + tread - late
  let t2 = a$k + tprog + 2 * tread - late
  meas tran g11_$k find g1 at=$&t1
  meas tran g12_$k find g2 at=$&t1
  meas tran g21_$k find g1 at=$&t2
  meas tran g22_$k find g2 at=$&t2
end

* wrong half after the checkerboard (write 3) and its inverse (write 5);
* cells 11 and 22 are high in the checkerboard
let wrong = 0
foreach cell 11 12 21 22
  let mid = (g{$cell}_0 + g{$cell}_1) / 2
  let high = 0
  if $cell = 11
    let high = 1
  end
  if $cell = 22
    let high = 1
  end
  let above3 = g{$cell}_3 gt mid
  let above5 = g{$cell}_5 gt mid
  let wrong = wrong + abs(above3 - high) + abs(above5 - (1 - high))
end
echo "wrong_cells = $&wrong"

* cells of the unselected column during each column write, over their window
let disturb = 0
let change = abs(g12_2 - g12_1) / (g12_1 - g12_0) * 100
let disturb = max(disturb, change)
let change = abs(g22_2 - g22_1) / (g22_1 - g22_0) * 100
let disturb = max(disturb, change)
let change = abs(g11_3 - g11_2) / (g11_1 - g11_0) * 100
let disturb = max(disturb, change)
let change = abs(g21_3 - g21_2) / (g21_1 - g21_0) * 100
let disturb = max(disturb, change)
let change = abs(g12_4 - g12_3) / (g12_1 - g12_0) * 100
let disturb = max(disturb, change)
let change = abs(g22_4 - g22_3) / (g22_1 - g22_0) * 100
let disturb = max(disturb, change)
let change = abs(g11_5 - g11_4) / (g11_1 - g11_0) * 100
let disturb = max(disturb, change)
let change = abs(g21_5 - g21_4) / (g21_1 - g21_0) * 100
let disturb = max(disturb, change)
echo "disturb_pct = $&disturb"

* time points, for the bench budget
let points = length(time)
echo "array time points: $&points"
.endc
.end
