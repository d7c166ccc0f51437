* vt_diff loop stability
.include $ROOT/spice/vt_diff.spice
VDD vdd 0 {vdd}
VVCM vcmsrc 0 {0.47*vdd}
RVCM vcmsrc vcm 100k
CVCM vcm 0 20p
IIB1 ib1 0 1u
IIB2 ib2 0 1u
IIB3 ib3 0 1u
CSEN sense 0 0.3p
CWSEN sense 0 45f
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
XCA vdd 0 sense tone test vcm cao ib1 0 vt_ca
CWCAO cao 0 40f
XA vdd 0 inp inng do ib2 vt_diff_ota
XN cao vcm inp inn do 0 vdd vt_diff_net
LBRK inn inng 1g
* first guesses at the loop's DC levels: without them ngspice's operating point at ff_hot fell
* back to a transient one and the measure found no crossing
.nodeset v(cao)={0.47*vdd} v(do)={0.47*vdd} v(inn)={0.47*vdd} v(inng)={0.47*vdd} v(inp)={0.47*vdd}
CINJ inj inng 1
VINJ inj 0 dc 0 ac 1
CWDO do 0 30f
XLIM vdd vdd 0 do vcm lo clk ib3 vdd vt_lim
CLO lo 0 0.2p
CCLK clk 0 20f

.control
set num_threads=1
ac dec 200 10k 1g
let t = -v(inn)/v(inng)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac tpu find tp at=fu
let pm = 180 + tpu
echo "pm_deg = $&pm"
echo "ugf_hz = $&fu"
.endc
.end
