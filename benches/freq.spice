* freq: frequency error against the resonator's f0 over 200 cycles after release at 1.5 um
*
* The whole chip (viotick, all blocks as transistors) sustains the bench resonator, released at
* 1.5 um with full velocity (DR1).  The twin resonator rings down alone with the same numerics; the
* error is f_osc / f_twin - 1 over the same 200 cycles (DR9), which cancels the integrator's warping.
* Fixed step: trap, 20 ns maximum (1526 steps a cycle; the twin then reads -1.4 ppm against the
* analytic f0), reltol 1e-4 from the sign-off header.  Supply through 1 Ohm; TEST held low and TONE
* at VCM's level, each through 1 kOhm; CLK loaded by the counter's 20 fF.
* Printed by meas/post.py freq: err_ppm, twin_err_ppm (f_twin against f0), lim_delay_rise_ns,
* lim_delay_fall_ns (DO crossing VCM to LO crossing VDD/2), act_rise_ns, act_fall_ns (10-90 %),
* act_skew_ns (rising minus falling ACT centre delay) over the last 20 cycles (DR10).
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.5e-6
XTW xt vt_twin x0=1.5e-6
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
save v(xm) v(xt) v(xdut.do) v(xdut.vcm) v(xdut.lo) v(act) v(vdd)
tran 20n 6.15m 0 20n
set wr_singlescale
set wr_vecnames
wrdata freq.txt v(xm) v(xt) v(xdut.do) v(xdut.vcm) v(xdut.lo) v(act) v(vdd)
.endc
.end
