* Viotick limiter edges under its input noise
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param inoise = 0

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 1.0 um, the least swing: the slowest crossings
XRES act sense rot xm vt_resonator x0=1.0e-6
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip, and a check of its state
.include $ROOT/benches/released.spice
* the operating point at SPICE's default reltol: at 1e-4 Newton's method, with gmin and source
* stepping, does not settle at ff_cold with the sparse solver that .noise needs; the run counts
* edges and reads no period
.option reltol=1e-3

* tester: TEST low, TONE at VCM's level, the counter's clock load
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

* DO's noise, as a white current into the differentiator's summing node
* Above the R1 C1 pole the charge amplifier's noise reaches INN as a current through R1, so a
* current there shapes DO's noise as the circuit does. trrandom is seeded; transient devices are
* silent in ngspice
INS 0 xdut.xdif.inn DC 0 AC 1 TRRANDOM(2 50n 0 {inoise} 0)

.control
set num_threads=1
if released > 0
  let f0 = 32768

  * integrate DO's noise from 10 f0 to 10 MHz at the resting operating point
  * The resonator passes nothing so far above f0, so the loop is open there
  let flow = 10*f0
  set flow = "$&flow"
  noise v(xdut.do,xdut.vcm) ins dec 50 $flow 10meg
  let vn_do_mv = 1e3*onoise_total
  echo "vn_do_mv = $&vn_do_mv"
  set vn = "$&onoise_total"

  * size the current from DO's transimpedance at 1 MHz, in its flat band
  * The transimpedance falls above a few MHz, where the 50 ns samples still carry power, so a
  * current of vn / Z reads 0.41 to 0.46 of vn at DO in the transient at the five corners; 2.5 times
  * it brings DO's noise in the run (do_noise_mv) to about vn or above
  ac lin 1 1meg 1meg
  let zdo = mag(v(xdut.do)-v(xdut.vcm))
  let inoise = 2.5*$vn/zdo
  let inoise_na = 1e9*inoise
  echo "inoise_na = $&inoise_na"

  * run 20 cycles with the noise
  alterparam inoise = $&inoise
  reset
  save v(xm) v(clk) v(vdd) v(xdut.lo) v(xdut.do)
  tran 50n 0.61m 0 50n
  set wr_singlescale
  set wr_vecnames
  wrdata chatter.txt v(xm) v(clk) v(vdd) v(xdut.lo) v(xdut.do)
end
.endc
.end
