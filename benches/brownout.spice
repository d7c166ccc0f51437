* Viotick brown-out
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* running near x_ss, VDD falls to 1.0 V for 50 us with 1 us edges and returns
VSUP vsup 0 PWL(0 {vdd} 1m {vdd} 1.001m 1.0 1.051m 1.0 1.052m {vdd})
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.4e-6
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip, and a check of its state
.include $ROOT/benches/released.spice
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

* KLU: about a fifth faster than the default solver on the extracted chip; this deck runs no .noise
.option klu
.control
set num_threads=1
if released > 0
  set wr_singlescale
  set wr_vecnames
  save v(xm) v(vdd) v(xdut.rst) v(xdut.va)
  tran 100n 8m 0 100n
  wrdata brownout.txt v(xm) v(vdd) v(xdut.rst) v(xdut.va)
end
.endc
.end
