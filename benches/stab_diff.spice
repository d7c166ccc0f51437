* stab_diff: phase margin of the differentiator's feedback loop (DR2)
*
* vt_diff's two halves are instanced as in vt_diff (vt_diff_ota and vt_diff_net) and the loop is
* broken at the OTA's inverting input, a gate: the network's INN node returns to the gate through
* 1 GH (closed at DC, so every node keeps its operating point) and the bench injects AC 1 V onto
* the gate through 1 F.  Loop gain T = -v(INN, network side) / v(INN, gate side); the margin is
* 180 + phase(T) where |T| = 1.  The gate side lacks only the input device's own gate capacitance
* on the network side (about 20 fF against C1's 3 pF).
* Driven by the real charge amplifier (vt_ca with its sense electrode, TEST low) and loaded by the
* real limiter, with the top level's wire loads; bias currents from 1 uA bench sinks.
* the block is instanced by its halves, so its file is included here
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
XCA vdd 0 sense tone test vcm cao ib1 vt_ca
CWCAO cao 0 40f
XA vdd 0 inp inng do ib2 vt_diff_ota
XN cao vcm inp inn do 0 vt_diff_net
LBRK inn inng 1g
* first guesses at the loop's DC levels: without them ngspice's operating point at ff_hot fell
* back to a transient one and the measure found no crossing
.nodeset v(cao)={0.47*vdd} v(do)={0.47*vdd} v(inn)={0.47*vdd} v(inng)={0.47*vdd} v(inp)={0.47*vdd}
CINJ inj inng 1
VINJ inj 0 dc 0 ac 1
CWDO do 0 30f
XLIM vdd 0 do vcm lo clk ib3 vt_lim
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
