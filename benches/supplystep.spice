* Viotick supply step
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* running near x_ss, VDD steps across its whole range and back, 10 us edges
VSUP vsup 0 PWL(0 1.62 1m 1.62 1.01m 1.98 5m 1.98 5.01m 1.62)
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.4e-6
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip, and a check of its state
.include $ROOT/benches/released.spice
VTST tst 0 0
RTST tst test 1k
* the tester's tone source follows the supply at VCM's ratio
BTON ton 0 V = 0.47*v(vsup)
RTON ton tone 1k
CCLK clk 0 20f

* KLU: about a fifth faster than the default solver on the extracted chip; this deck runs no .noise
.option klu
.control
set num_threads=1
if released > 0
  set wr_singlescale
  set wr_vecnames
  save v(xm) v(vdd) v(xdut.cao) v(xdut.vcm) v(xdut.xlim.i5) v(xdut.xlim.vmf)
  tran 100n 9m 0 100n
  wrdata supplystep.txt v(xm) v(vdd) v(xdut.cao) v(xdut.vcm) v(xdut.xlim.i5) v(xdut.xlim.vmf)
end
.endc
.end
