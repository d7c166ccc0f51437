* envelope: growth from 1.0 um, decay from 2.0 um
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param xrel = 1.0e-6

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at xrel
XRES act sense rot xm vt_resonator x0={xrel}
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

* KLU: about a fifth faster than the default solver on the extracted chip; this deck runs no .noise
.option klu
.control
set num_threads=1
if released > 0
  set wr_singlescale
  set wr_vecnames

  * run 100 cycles from 1.0 um
  save v(xm)
  tran 100n 3.06m 0 100n
  wrdata envelope1.txt v(xm)

  * run 100 cycles from 2.0 um
  * One chip in two runs: two chips in one deck lost the operating point at ff_hot.
  alterparam xrel = 2.0e-6
  reset
  save v(xm) v(xdut.cao) v(xdut.vcm) v(xdut.do)
  tran 100n 3.06m 0 100n
  wrdata envelope2.txt v(xm) v(xdut.cao) v(xdut.vcm) v(xdut.do)
end
.endc
.end
