* envelope: the envelope grows after release at 1.0 um and shrinks after release at 2.0 um
*
* Two copies of the whole chip, each with its own resonator, released with full velocity (DR1) at
* 1.0 um and at 2.0 um, run 100 cycles side by side.  With the limiter saturated the envelope obeys
* dA/dn = (pi/Q)(x_ss - A), so the two slopes give the steady swing x_ss where their line crosses
* zero.  Fixed step: trap, 20 ns maximum; reltol 1e-4 from the sign-off header.
* Printed by meas/post.py envelope: dx_1um_nm and dx_2um_nm (the fitted envelope change over 100
* cycles, cycles 3 to 100 fitted), xss_um, and for the 2.0 um copy the extremes of CAO and DO and of
* CAO - VCM over the run (DR1, DR3): cao_min_v, cao_max_v, caovcm_min_v, caovcm_max_v, do_min_v,
* do_max_v.
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vsup 0 {vdd}
RSUP1 vsup vdd1 1
RSUP2 vsup vdd2 1
VROT rot 0 5
XRES1 act1 sense1 rot xm1 vt_resonator x0=1.0e-6
XRES2 act2 sense2 rot xm2 vt_resonator x0=2.0e-6
XDUT1 vdd1 0 sense1 act1 tone test clk1 viotick
XDUT2 vdd2 0 sense2 act2 tone test clk2 viotick
* a first guess for VCM's slow filter nodes: without it the operating point can fall back to a
* transient one that leaves VCM and the charge amplifiers unsettled
.nodeset v(xdut1.vcm)={0.47*vdd} v(xdut2.vcm)={0.47*vdd}
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK1 clk1 0 20f
CCLK2 clk2 0 20f

.control
set num_threads=1
save v(xm1) v(xm2) v(xdut2.cao) v(xdut2.vcm) v(xdut2.do)
tran 20n 3.06m 0 20n
set wr_singlescale
set wr_vecnames
wrdata envelope.txt v(xm1) v(xm2) v(xdut2.cao) v(xdut2.vcm) v(xdut2.do)
.endc
.end
