* envelope: the envelope grows after release at 1.0 um and shrinks after release at 2.0 um
*
* The whole chip sustains the resonator released with full velocity (DR1) at 1.0 um, for 100
* cycles; then, after a reset, released at 2.0 um for 100 cycles (one chip, two runs: two chips in
* one deck left the operating point to ngspice's transient fallback at ff_hot).  With the limiter
* saturated the envelope obeys dA/dn = (pi/Q)(x_ss - A), so the two slopes give the steady swing
* x_ss where their line crosses zero.  Fixed step: trap, 20 ns maximum; reltol 1e-4 from the header.
* Printed by meas/post.py envelope: dx_1um_nm and dx_2um_nm (the envelope's change over 100 cycles,
* from a fit of cycles 3 to 100), xss_um, and for the 2.0 um run the extremes of CAO, DO and
* CAO - VCM over the run (DR1, DR3): cao_min_v, cao_max_v, caovcm_min_v, caovcm_max_v, do_min_v,
* do_max_v.
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param xrel = 1.0e-6

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0={xrel}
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
set wr_singlescale
set wr_vecnames
save v(xm)
tran 20n 3.06m 0 20n
wrdata envelope1.txt v(xm)
alterparam xrel = 2.0e-6
reset
save v(xm) v(xdut.cao) v(xdut.vcm) v(xdut.do)
tran 20n 3.06m 0 20n
wrdata envelope2.txt v(xm) v(xdut.cao) v(xdut.vcm) v(xdut.do)
.endc
.end
