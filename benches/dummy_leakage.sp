* dummy_leakage.sp  leakage of the write stage's end dummies
* ----------------------------------------------------------------------------

* The corner is fixed here and not by signoff. The typical figures take
* mos_tt, .temp 27 and vdd = 3.3 in place of the three lines below.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.temp 85
.param vdd = 3.6

* nets of the write stage in operation
.param ve1 = 0.2
.param vtw = {vdd - 0.8}

VDD vdd 0 {vdd}
VE1 e1 0 {ve1}
VTW tw 0 {vtw}
VZ  z  0 1.0

* ----------------------------------------------------------------------------
* PMOS end dummies of the memcell, gate and far side on VDD
* ----------------------------------------------------------------------------

XW1  vdd vdd e1  vdd sg13_hv_pmos w=2u   l=0.45u ng=1
XW2  e1  vdd vdd vdd sg13_hv_pmos w=2u   l=0.45u ng=1
XWT  tw  vdd vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1
XWD  z   vdd vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* NMOS end dummies on the same nets, on sources of their own
* ----------------------------------------------------------------------------

VNE1 ne1 0 {ve1}
VNZ  nz  z 0
XWE1 0  0 ne1 0 sg13_hv_nmos w=1u l=0.45u ng=1
XWE2 nz 0 0   0 sg13_hv_nmos w=1u l=0.45u ng=1

.control
dc VZ 1.0 2.1 0.1

* current of the PMOS dummies into each net, pA
let e1_pa = i(VE1) * 1e12
let tw_pa = i(VTW) * 1e12
let z_pa = (i(VZ) - i(VNZ)) * 1e12

* current that the NMOS dummies draw out of it, pA
let ne1_pa = -i(VNE1) * 1e12
let nz_pa = -i(VNZ) * 1e12

let e1 = e1_pa[0]
let tw = tw_pa[0]
let z_low = z_pa[0]
let z_high = z_pa[11]
let z_max = vecmax(abs(z_pa))
let ne1 = ne1_pa[0]
let nz_low = nz_pa[0]
let nz_high = nz_pa[11]
echo "e1_pa = $&e1"
echo "tw_pa = $&tw"
echo "z_1v0_pa = $&z_low"
echo "z_2v1_pa = $&z_high"
echo "z_max_pa = $&z_max"
echo "nmos_e1_pa = $&ne1"
echo "nmos_z_1v0_pa = $&nz_low"
echo "nmos_z_2v1_pa = $&nz_high"
.endc
.end
