* vt_ca input offset
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcmsrc 0 {0.47*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VTEST test 0 0
VTONE tonesrc 0 {0.47*vdd}
RTONE tonesrc tone 1k
CSEN sense 0 0.3p
CWS sense 0 50f
XDUT vdd 0 sense tone test vcm cao ib 0 vt_ca
IIB2 ib2 0 1u
VDD2 vdd2 0 {vdd}
XDIF vdd2 0 cao vcm do ib2 vdd2 vt_diff
CDO do 0 0.55p
CWC cao 0 50f
.control
set num_threads=1
option gmin=1e-12
op
let off12 = 1000*(v(cao) - v(vcm))
let idd = -1e6*i(VDD)
echo "cao_off_mv_g12 = $&off12"
echo "idd_ua = $&idd"
option gmin=1e-15
op
let off15 = 1000*(v(cao) - v(vcm))
echo "cao_off_mv_g15 = $&off15"
.endc
.end
