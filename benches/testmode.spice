* testmode: TEST 0 -> 1 -> 0 during oscillation; cycles until the period is back within 30 ppm (DR7)
*
* The whole chip sustains the resonator released at 1.5 um.  After 10 cycles TEST rises (10 ns
* edges through the tester's 1 kOhm) for 10 cycles, while the tester's tone (VCM's level plus
* 0.1 V at f0, through 1 kOhm) drives CT; then TEST falls and the loop runs 40 cycles more.
* In TEST the sense electrode is parked on VCM and the chain keeps running to ACT and CLK.
* Printed by meas/post.py testmode: cycles_back (cycles after TEST falls until every later period
* of the displacement lies within 30 ppm of the twin's), cao_step_mv (the largest CAO - VCM excursion
* in the two cycles after each TEST edge, beyond the swing before it).
* Fixed step: trap, 20 ns maximum; reltol 1e-4 from the header.
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param f0 = 32768

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.5e-6
XTW xt vt_twin x0=1.5e-6
XDUT vdd 0 sense act tone test clk viotick
* a first guess for VCM's slow filter node: without it the operating point can fall back to a
* transient one that leaves VCM and the charge amplifier unsettled
.nodeset v(xdut.vcm)={0.47*vdd}
VTST tst 0 PWL(0 0 {10/f0} 0 {10/f0+10n} {vdd} {20/f0} {vdd} {20/f0+10n} 0)
RTST tst test 1k
VTON ton 0 DC {0.47*vdd} SIN({0.47*vdd} 0.1 {f0})
RTON ton tone 1k
CCLK clk 0 20f

.control
set num_threads=1
save v(xm) v(xt) v(xdut.cao) v(xdut.vcm) v(test)
tran 20n 1.83m 0 20n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(xm) v(xt) v(xdut.cao) v(xdut.vcm) v(test)
.endc
.end
