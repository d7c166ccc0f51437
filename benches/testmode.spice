* testmode: TEST entered and left while oscillating
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param f0 = 32768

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

* tester: TEST high in cycles 10 to 20, 10 ns edges
VTST tst 0 PWL(0 0 {10/f0} 0 {10/f0+10n} {vdd} {20/f0} {vdd} {20/f0+10n} 0)
RTST tst test 1k
* tone: 0.1 V at f0 on VCM's level
VTON ton 0 DC {0.47*vdd} SIN({0.47*vdd} 0.1 {f0})
RTON ton tone 1k
* counter's clock load
CCLK clk 0 20f

.control
set num_threads=1
if released > 0

  * run 60 cycles
  save v(xm) v(xt) v(xdut.cao) v(xdut.vcm) v(test)
  tran 20n 1.83m 0 20n

  * write the table for meas.post testmode
  set wr_singlescale
  set wr_vecnames
  wrdata testmode.txt v(xm) v(xt) v(xdut.cao) v(xdut.vcm) v(test)
end
.endc
.end
