* pt_tgate.sp  on-resistance of the hv transmission gate
* ----------------------------------------------------------------------------

VDD vdd 0 {vdd}
VS s 0 {vdd}
VSB sb 0 0
VA a 0 dc 1.65
VB b 0 dc 1.6
XDUT a b s sb vdd 0 pt_tgate

.control
op
let ron_kohm = (v(a) - v(b)) / i(VB) / 1e3
print ron_kohm
.endc
.end
