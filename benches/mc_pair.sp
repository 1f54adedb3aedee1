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

* KLU solves the matrix. With the default sparse solver the operating point
* of some ff_cold mismatch samples does not converge, and ngspice's transient
* fallback then drops the .ic of the hold node.
.options klu
.ic v(xa.hold) = {vmid} v(xb.hold) = {vmid}
.tran 0.1u 20u

.control
run
meas tran ia find i(VPA) at=19u
meas tran ib find i(VPB) at=19u
let dg_pct = 200 * (ia - ib) / (ia + ib)
let ga_us = -ia / 0.5 * 1e6
echo "dg_pct = $&dg_pct"
echo "ga_us = $&ga_us"
.endc
.end
