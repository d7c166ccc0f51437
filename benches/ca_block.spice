* ca_block: vt_ca's TEST-mode gain at f0 on a lumped next stage
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcmsrc 0 {0.47*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
VTEST test 0 {vdd}
VRST rst 0 0
VTONE tonesrc 0 DC {0.47*vdd} AC 1
RTONE tonesrc tone 1k
CSEN sense 0 0.3p
CWS sense 0 50f
XDUT vdd 0 sense tone test vcm cao ib rst vt_ca

* next stage: the differentiator's input branch, lumped
RNX cao nx 62k
CNX nx vcm 3p
CWC cao 0 50f

.control
set num_threads=1
ac lin 1 32768 32768
let g = mag((v(cao) - v(vcm))/v(tonesrc))
echo "gain_vv = $&g"
.endc
.end
