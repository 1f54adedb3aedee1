* pt_nmirror.sp  ratio and output resistance of the cascoded nmos mirror
* ----------------------------------------------------------------------------

.param iin = 4u vxa = 0.45

VDD vdd 0 {vdd}
IIN vdd in {iin}
VOUT out 0 dc 1.65
XDUT in out vc xa xb 0 pt_nmirror

* cascode bias
* VC comes from a replica of the cascode at the input current, with its source
* held at 0.45 V. The mirror drains then sit near 0.45 V, and every device is
* saturated at tt, ss_hot and ff_cold.
IBIAS vdd vc {iin}
VXR xr 0 {vxa}
XBIAS vc vc xr 0 sg13_hv_nmos w=4u l=1u ng=2

* OUT at 1.55, 1.65 and 1.75 V
.control
set num_threads=1
dc VOUT 1.55 1.75 0.1
let iin = @IIN[dc]
let iout = -i(VOUT)
let ratio_err_pct = 100 * abs(iout[1] / iin - 1)
let rout_mohm = (v(out)[2] - v(out)[0]) / (iout[2] - iout[0]) / 1e6
print ratio_err_pct
print rout_mohm
.endc
.end
