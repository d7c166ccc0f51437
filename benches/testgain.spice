* testgain: vt_ca's TEST-mode gain at f0, from the tester's tone to CAO (DR7)
*
* TEST = VDD: the sense electrode is parked on VCM and cut from INN; CT's free plate takes the
* tone. The tone source is centred on VCM (DC 0.47 VDD, AC 1) and reaches TONE through the
* tester's 1 kOhm. SENSE keeps its 0.3 pF electrode (to an AC ground) and 50 fF of wire; CAO
* carries the real differentiator (vt_diff, DO loaded by the limiter's 0.55 pF) plus
* 50 fF; VCM from the bias block's model; IB sunk by 1 uA. Small-signal .ac at 32768 Hz.
* Printed: gain_vv = |CAO - VCM| / |tone source|, nominally CT/CF = 1.00, and gain_ph_deg,
* the phase of (CAO - VCM)/tone (nominally 180).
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
XDUT vdd 0 sense tone test vcm cao ib vt_ca
IIB2 ib2 0 1u
XDIF vdd 0 cao vcm do ib2 vt_diff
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
