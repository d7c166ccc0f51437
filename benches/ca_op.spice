* ca_op: vt_ca operating point with gmin 1e-12 and 1e-15 (DR6), and its supply current
*
* vt_ca in operation (TEST = 0) with its real surroundings: the sense electrode 0.3 pF to the
* rotor (an AC ground) plus 50 fF of wire at SENSE, the real differentiator (vt_diff on a
* supply of its own, DO loaded by the limiter's 0.55 pF) plus 50 fF at CAO, VCM from the bias block's model
* (0.47 VDD behind 100 kOhm and 20 pF), the tester's TONE source parked at VCM through 1 kOhm,
* IB sunk by 1 uA. The input node is held only by the pseudo-resistor, so BSIM4's gmin on its
* junctions would show up as an offset at CAO. Printed: cao_off_mv_g12, cao_off_mv_g15
* (CAO - VCM in mV) and idd_ua (the block's current from VDD, IB's 1 uA included).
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
XDUT vdd 0 sense tone test vcm cao ib vt_ca
IIB2 ib2 0 1u
VDD2 vdd2 0 {vdd}
XDIF vdd2 0 cao vcm do ib2 vt_diff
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
