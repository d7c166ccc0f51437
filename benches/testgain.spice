* vt_ca TEST-mode gain
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcmsrc 0 {0.47*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VTEST test 0 {vdd}
VTONE tonesrc 0 DC {0.47*vdd} AC 1
RTONE tonesrc tone 1k
CSEN sense 0 0.3p
CWS sense 0 50f
XDUT vdd 0 sense tone test vcm cao ib 0 vt_ca
IIB2 ib2 0 1u
XDIF vdd 0 cao vcm do ib2 vdd vt_diff
CDO do 0 0.55p
CWC cao 0 50f
.control
set num_threads=1
ac lin 1 32768 32768
let h = (v(cao) - v(vcm))/v(tonesrc)
let g = mag(h)
let p = 180/pi*cph(h)
echo "gain_vv = $&g"
echo "gain_ph_deg = $&p"
.endc
.end
