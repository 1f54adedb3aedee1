* pt_cmim.sp  capacitance of the cap_cmim test array
* ----------------------------------------------------------------------------

VPLUS plus 0 dc 0 ac 1
XDUT plus 0 pt_cmim

.control
ac lin 1 1meg 1meg
let c = imag(-i(VPLUS)) / (2 * pi * 1meg)
let c_pf = c * 1e12
print c_pf
.endc
.end
