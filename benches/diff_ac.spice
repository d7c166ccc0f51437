* diff_ac: vt_diff small-signal response at f0, its peak, R2 as 8 segments and as one (DR2, DR11)
*
* CAO comes from a source through the charge amplifier's output impedance (50 kOhm || 8 mH: a few
* kOhm at f0, about 45 kOhm at 3 MHz); VCM as vt_bias gives it (100 kOhm, 20 pF); DO is loaded by
* the limiter's 0.5 pF coupling capacitor and 20 fF of wire. A second copy of the OTA drives a
* network identical to vt_diff_net but with R2 drawn as one segment (DR11). Printed:
* gain_f0 and phase_f0_deg of (DO - VCM)/(CAO - VCM) at 32768 Hz (nominal 0.84 and -90),
* phase_nocancel_deg (the divider's top leg opened: + input on VCM), phase_1seg_deg,
* dphase_seg_deg (8 segments minus 1), peak_gain_db of the response (1 kHz to 100 MHz) and its
* frequency, and ivcm_na: the AC current that vt_diff draws from VCM at f0 for 0.51 V of CAO swing.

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

XDUT vdd 0 cao vcmd do ib vt_diff
CLD do 0 0.52p

* one-segment R2 copy (same OTA, R2 as a single res_high_po of the same total)
XA1 vdd 0 inp1 inn1 do1 ib1 vt_diff_ota
XR11 cao nr11 0 sky130_fd_pr__res_high_po w=0.35 l=39
XC11 nr11 inn1 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XR21 do1 inn1 0 sky130_fd_pr__res_high_po w=0.35 l=1407
XRD11 cao nd11 0 sky130_fd_pr__res_high_po w=0.35 l=2372
XRD21 nd11 inp1 0 sky130_fd_pr__res_high_po w=0.35 l=2372
XRD41 inp1 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=100
CLD1 do1 0 0.52p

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
* no cancellation: open the divider's top leg (+ input held at VCM by the bottom leg)
alter @r.xdut.xn.xrd1.rbody[resistance] = 1e15
ac lin 1 32768 32768
let hn = (v(do)-v(vcm))/(v(cao)-v(vcm))
let pn = 180/pi*cph(hn)
let gn = mag(hn)
echo "phase_nocancel_deg = $&pn"
echo "gain_nocancel = $&gn"
.endc
.end
