* startup: cycles from 0.2 um to 0.45 um
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 0.2 um
XRES act sense rot xm vt_resonator x0=0.2e-6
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

  * run until 0.45 um, or 320 cycles
  save v(xm)
  stop when v(xm) > 0.451
  tran 100n 9.77m 0 100n

  * count cycles from the release
  meas tran t45 when v(xm)=0.45 rise=1
  let cyc = t45*32768
  echo "cycles = $&cyc"

  * write the table for the start-up plot
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(xm)
end
.endc
.end
