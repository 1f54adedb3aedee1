* pt_pair.sp  input offset of the common-centroid nmos pair
* ----------------------------------------------------------------------------

.param itail = 10u vcm = 1.2

VDA da 0 {vdd / 2}
VDB db 0 {vdd / 2}
VCM cm 0 {vcm}
ITAIL tail 0 {itail}
XDUT da db ga gb tail 0 pt_pair

* VID is given in millivolts, and meas reads the crossing in the same unit
VID id 0 0
EGA ga cm id 0 0.5m
EGB gb cm id 0 -0.5m

.control
set num_threads=1
dc VID -50 50 1
let unbalance = i(VDB) - i(VDA)
meas dc vos_mv when unbalance = 0
.endc
.end
