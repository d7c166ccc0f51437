* tone: VCM with TONE at a rail while TEST is low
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

* TEST low; TONE tied to tonefrac of VDD through 1 kOhm, as a user who does not test may tie it
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {tonefrac*vdd}
RTON ton tone 1k
CCLK clk 0 20f

* KLU: about a fifth faster than the default solver on the extracted chip; this deck runs no .noise
.option klu
.control
set num_threads=1
if released > 0
  * run 110 cycles at a 100 ns step: VCM over the last 100
  save v(xm) v(xdut.vcm) v(xdut.lo) v(vdd)
  tran 100n 3.37m 0 100n

  * write the table for meas.post tone
  set wr_singlescale
  set wr_vecnames
  wrdata tone.txt v(xm) v(xdut.vcm) v(xdut.lo) v(vdd)
end
.endc
.end
