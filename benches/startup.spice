* startup: cycles from release at 0.2 um until the displacement reaches 0.45 um
*
* The whole chip sustains the resonator released with full velocity at 0.2 um (DR1).  The run stops
* when the displacement first passes 0.45 um, or after 320 cycles (9.77 ms), whichever is first; the
* row's limit is 300 cycles.  cycles = f0 t(0.45 um), counted from the release at t = 0.
* Fixed step: trap, 20 ns maximum; reltol 1e-4 from the sign-off header.  The displacement is
* written to startup.txt for the datasheet's start-up plot (meas/plots.py).
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=0.2e-6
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
stop when v(xm) > 0.451
tran 20n 9.77m 0 20n
meas tran t45 when v(xm)=0.45 rise=1
let cyc = t45*32768
echo "cycles = $&cyc"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xm)
.endc
.end
