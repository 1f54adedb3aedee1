* pt_pmirror.sp  ratio and output resistance of the cascoded 1:2 pmos mirror
* ----------------------------------------------------------------------------

.param iin = 2u vxa = 0.5

VDD vdd 0 {vdd}
IIN in 0 {iin}
VOUT out 0 dc 1.65
XDUT in out vc xa xb vdd pt_pmirror

* cascode bias
* VC comes from a replica of the input cascode at the input current, with its
* source held 0.5 V below VDD. The mirror drains then sit near VDD - 0.5 V, and
* every device is saturated at tt, ss_hot and ff_cold.
IBIAS vc 0 {iin}
VXR xr 0 {vdd - vxa}
XBIAS vc vc xr vdd sg13_hv_pmos w=4u l=1u ng=2

* OUT at 1.55, 1.65 and 1.75 V
.control
set num_threads=1
dc VOUT 1.55 1.75 0.1
let iin = @IIN[dc]
let iout = i(VOUT)
let ratio_err_pct = 100 * abs(iout[1] / (2 * iin) - 1)
let rout_mohm = (v(out)[0] - v(out)[2]) / (iout[2] - iout[0]) / 1e6
print ratio_err_pct
print rout_mohm
.endc
.end
