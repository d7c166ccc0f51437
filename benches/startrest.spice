* startrest: start-up from rest, released at 1 nm; the envelope grows (DR5)
*
* The whole chip sustains the resonator released with full velocity at 1 nm, about the thermal
* motion's order, for 100 cycles.  Run with mismatch samples (30 seeds at tt and ss_cold) by the
* review configuration.  Printed: pk_first_nm and pk_last_nm (half the displacement's peak-to-peak
* in cycles 2 to 4 and in cycles 97 to 100) and growth, their ratio (> 1: the envelope grows).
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
meas tran pah max v(xm) from=30.5u to=122u
meas tran pal min v(xm) from=30.5u to=122u
meas tran pbh max v(xm) from=2.96m to=3.06m
meas tran pbl min v(xm) from=2.96m to=3.06m
* half the peak-to-peak: the electrodes' DC levels deflect the mass by a fraction of a nm, so a
* plain maximum can be negative when the swing is small
let pk_first_nm = (pah - pal)*500
let pk_last_nm = (pbh - pbl)*500
let growth = pk_last_nm/pk_first_nm
echo "pk_first_nm = $&pk_first_nm"
echo "pk_last_nm = $&pk_last_nm"
echo "growth = $&growth"
.endc
.end
