* holdcore_leakage.sp  hold-node leakage of holdcore and of a PMOS inner switch
* ----------------------------------------------------------------------------

.param offset = 0

* supplies and hold control
VDD vdd 0 {vdd}
VS s 0 0
VSB sb 0 {vdd}

* the state, with Z, M and F held by an ideal follower
VSTATE st 0 1.0
VZ z st 0
VM m st {offset}
VF f st {offset}
VH h st 0
XDUT z m h f s sb vdd 0 holdcore

* PMOS inner switch of the same width, gate and well at VDD, for comparison
VMP mp st {offset}
VHP hp st 0
XALT mp vdd hp vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

.control
dc VSTATE 0.2 2.4 0.1
let leak_pa = -i(VH) * 1e12
let pmos_pa = -i(VHP) * 1e12
let worst = vecmax(abs(leak_pa))
let worst_pmos = vecmax(abs(pmos_pa))
echo "leak_max_pa = $&worst"
echo "pmos_max_pa = $&worst_pmos"

* at states of 0.3, 0.7, 1.2, 1.7 and 2.1 V
let n300 = leak_pa[1]
let n700 = leak_pa[5]
let n1200 = leak_pa[10]
let n1700 = leak_pa[15]
let n2100 = leak_pa[19]
let p300 = pmos_pa[1]
let p700 = pmos_pa[5]
let p1200 = pmos_pa[10]
let p1700 = pmos_pa[15]
let p2100 = pmos_pa[19]
echo "leak_0v3_pa = $&n300"
echo "leak_0v7_pa = $&n700"
echo "leak_1v2_pa = $&n1200"
echo "leak_1v7_pa = $&n1700"
echo "leak_2v1_pa = $&n2100"
echo "pmos_0v3_pa = $&p300"
echo "pmos_0v7_pa = $&p700"
echo "pmos_1v2_pa = $&p1200"
echo "pmos_1v7_pa = $&p1700"
echo "pmos_2v1_pa = $&p2100"
.endc
.end
