* startrest: start-up from rest, released at 1 nm; the envelope grows (DR5)
*
* The whole chip sustains the resonator released with full velocity at 1 nm, about the thermal
* motion's order, for 100 cycles.  Run with mismatch samples (30 seeds at tt and ss_cold) by the
* review configuration.  Printed: pk_first_nm and pk_last_nm (the displacement's largest value in
* cycles 2 to 4 and in cycles 97 to 100) and growth, their ratio (> 1: the envelope grows).
* Fixed step: trap, 20 ns maximum; reltol 1e-4 from the header.
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1e-9
XDUT vdd 0 sense act tone test clk viotick
* a first guess for VCM's slow filter node: without it the operating point can fall back to a
* transient one that leaves VCM and the charge amplifier unsettled
.nodeset v(xdut.vcm)={0.47*vdd}
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

.control
set num_threads=1
save v(xm)
tran 20n 3.06m 0 20n
meas tran pa max v(xm) from=30.5u to=122u
meas tran pb max v(xm) from=2.96m to=3.06m
let pk_first_nm = pa*1000
let pk_last_nm = pb*1000
let growth = pb/pa
echo "pk_first_nm = $&pk_first_nm"
echo "pk_last_nm = $&pk_last_nm"
echo "growth = $&growth"
.endc
.end
