* vt_ca transimpedance for the model
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcmsrc 0 {0.5*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VTEST test 0 0
VRST rst 0 0
VTONE tonesrc 0 {0.5*vdd}
RTONE tonesrc tone 1k

* sense electrode and its wire; the motional current as an AC source into SENSE
CSEN sense 0 0.3p
CWS sense 0 45f
IAC 0 sense DC 0 AC 1
XDUT vdd 0 sense tone test vcm cao ib rst vt_ca

* next stage: the differentiator with the limiter's load
IIB2 ib2 0 1u
XDIF vdd 0 cao vcm do ib2 vdd vt_diff
CDO do 0 0.55p
CWC cao 0 40f

.control
set num_threads=1

* measure Z = (CAO - VCM) / i at 1 Hz and at f0
ac lin 1 1 1
let z = (v(cao) - v(vcm))
let z_lf_re = real(z)
let z_lf_im = imag(z)
echo "z_lf_re = $&z_lf_re"
echo "z_lf_im = $&z_lf_im"
ac lin 1 32768 32768
let z = (v(cao) - v(vcm))
let z_f0_re = real(z)
let z_f0_im = imag(z)
echo "z_f0_re = $&z_f0_re"
echo "z_f0_im = $&z_f0_im"
set zf0 = "$&z_f0_im"

* find the bandwidth: |Z| w against its value at f0, 3 dB down
ac dec 40 100k 1g
let zn = mag(v(cao) - v(vcm))*frequency/(abs($zf0)*32768)
meas ac fca_hz when zn=0.7071 fall=1
echo "fca_hz = $&fca_hz"
.endc
.end
