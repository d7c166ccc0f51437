* vt_diff phase at f0
VDD vdd 0 {vdd}
IIB ib 0 1u
IIB1 ib1 0 1u
VVCM vcmsrc 0 0.8
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VIVCM vcm vcmd 0
VS cs 0 dc 0.8 ac 1
RS cs cao 50k
LS cs cao 8m

XDUT vdd 0 cao vcmd do ib vdd vt_diff
CLD do 0 0.52p

* copy 1: R2 as one res_high_po of the same total (DR11), the rest as vt_diff_net
XA1 vdd 0 inp1 inn1 do1 ib1 vt_diff_ota
XR11 cao nr11 0 sky130_fd_pr__res_high_po w=0.35 l=62
XC11 nr11 inn1 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XR21 do1 inn1 0 sky130_fd_pr__res_high_po w=0.35 l=1400
XCA1 cao inp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCB1 inp1 vcm sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XMPA1 inp1 inp1 npa1 vcm sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 vcm vcm npa1 vcm sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CLD1 do1 0 0.52p
* copy 2: vt_diff without the lag cancellation (CA left out: + input held at VCM through CB)
IIB2 ib2 0 1u
XA2 vdd 0 inp2 inn2 do2 ib2 vt_diff_ota
XR12 cao nr12 0 sky130_fd_pr__res_high_po w=0.35 l=62
XC12 nr12 inn2 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XR2A2 do2 n2a2 0 sky130_fd_pr__res_high_po w=0.35 l=700
XR2B2 n2a2 inn2 0 sky130_fd_pr__res_high_po w=0.35 l=700
XCB2 inp2 vcm sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XMPA2 inp2 inp2 npa2 vcm sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 vcm vcm npa2 vcm sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CLD2 do2 0 0.52p

.control
set num_threads=1
ac lin 1 32768 32768
let h = (v(do)-v(vcm))/(v(cao)-v(vcm))
let h1 = (v(do1)-v(vcm))/(v(cao)-v(vcm))
let g0 = mag(h)
let p0 = 180/pi*cph(h)
let p1 = 180/pi*cph(h1)
let dp = p0 - p1
let iv = 0.51e9*mag(i(vivcm))/mag(v(cao)-v(vcm))
echo "gain_f0 = $&g0"
echo "phase_f0_deg = $&p0"
echo "phase_1seg_deg = $&p1"
echo "dphase_seg_deg = $&dp"
echo "ivcm_na = $&iv"
ac dec 100 1k 100meg
let hh = mag((v(do)-v(vcm))/(v(cao)-v(vcm)))
let pk = 20*log10(vecmax(hh))
let fpk = vecmax(hh*(hh ge vecmax(hh)-1e-9)*0+frequency*(hh ge vecmax(hh)))
let fpk_hz = fpk
echo "peak_gain_db = $&pk"
echo "peak_freq_hz = $&fpk_hz"
ac lin 1 32768 32768
let hn = (v(do2)-v(vcm))/(v(cao)-v(vcm))
let pn = 180/pi*cph(hn)
echo "phase_nocancel_deg = $&pn"
.endc
.end
