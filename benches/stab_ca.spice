* vt_ca loop stability
.include $ROOT/spice/vt_ca.spice
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcmsrc 0 {0.47*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VTEST tst 0 0
RTEST tst test 1k
VTONE tonesrc 0 {0.47*vdd}
RTONE tonesrc tone 1k
CSEN sense 0 0.3p
CWS sense 0 50f
XA vdd 0 vcm inn oo ib rsb vt_ca_ota
VPR cao oo DC 0 AC 1
IINJ 0 cao DC 0 AC 0
XN vdd 0 sense tone test vcm inn cao ib 0 rsb vt_ca_net
IIB2 ib2 0 1u
XDIF vdd 0 cao vcm do ib2 vdd vt_diff
CDO do 0 0.55p
CWC cao 0 50f
.control
set num_threads=1
ac dec 50 100 1g
alter @VPR[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 50 100 1g
let tv = -ac1.v(oo)/ac1.v(cao)
let iy = -i(VPR)
let ix = 1 - i(VPR)
let ti = -iy/ix
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fu when tmag=1 fall=1
meas ac ph_u find tph when tmag=1 fall=1
let pm = 180 + ph_u
let ph_w = ph_u
if pm > 360
  let pm = pm - 360
end
meas ac t_f0 find tmag at=32768
let t_f0_db = 20*log10(t_f0)
let a = mag(ac1.v(oo)/ac1.v(inn))
meas ac a1m find a at=1e6
let gbw = a1m*1e6
echo "ugf_hz = $&fu"
echo "pm_deg = $&pm"
echo "t_f0_db = $&t_f0_db"
echo "gbw_hz = $&gbw"
.endc
.end
