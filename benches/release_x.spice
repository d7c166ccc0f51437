* release_x: displacement release beside the velocity release
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param xd = 2.0e-6
.param xv = 0

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at xd with zero velocity, or at zero displacement with velocity for xv
XRES act sense rot xm vt_resonator x0={xv} xd={xd}
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip, and a check of its state
.include $ROOT/benches/released.spice

* tester: TEST low, TONE at VCM's level
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
* counter's clock load
CCLK clk 0 20f

* no KLU: it stops this deck at its first step (timestep too small) with 1330 V held across Cm
.control
set num_threads=1
if released > 0
  set wr_singlescale
  set wr_vecnames

  * run the displacement release at 2.0 um: CAO returns to its window after ~5.3 ms at tt, then 100 cycles
  save v(xm) v(xdut.cao) v(xdut.vcm)
  tran 100n 12m 0 100n
  wrdata release_x1.txt v(xm) v(xdut.cao) v(xdut.vcm)

  * run the velocity release at 2.0 um, 100 cycles, as in the envelope bench
  alterparam xd = 0
  alterparam xv = 2.0e-6
  reset
  save v(xm)
  tran 100n 3.06m 0 100n
  wrdata release_x2.txt v(xm)
end
.endc
.end
