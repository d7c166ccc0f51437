* power: supply power while oscillating
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 1.5 um
XRES act sense rot xm vt_resonator x0=1.5e-6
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

  * run 26 cycles
  save v(clk) v(vdd) v(vsup) i(vsup)
  tran 100n 0.8m 0 100n

  * average over CLK's 5th to 25th rising edge
  let vh = v(vdd)[0]/2
  meas tran t5 when v(clk)=$&vh rise=5
  meas tran t25 when v(clk)=$&vh rise=25
  meas tran iavg avg i(vsup) from=t5 to=t25
  let p = -iavg*1e6*v(vsup)[0]
  echo "p_uw = $&p"
end
.endc
.end
