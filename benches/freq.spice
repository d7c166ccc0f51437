* freq: frequency error over 200 cycles
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 1.5 um, twin beside it
XRES act sense rot xm vt_resonator x0=1.5e-6
XTW xt vt_twin x0=1.5e-6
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

  * run 200 cycles at a 100 ns step
  save v(xm) v(xt) v(xdut.do) v(xdut.vcm) v(xdut.lo) v(act) v(vdd)
  tran 100n 6.15m 0 100n

  * write the table for meas.post freq
  set wr_singlescale
  set wr_vecnames
  wrdata freq.txt v(xm) v(xt) v(xdut.do) v(xdut.vcm) v(xdut.lo) v(act) v(vdd)
end
.endc
.end
