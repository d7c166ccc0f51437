* Viotick period under supply ripple
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice
.param xrel = 1.0e-6
.param rip = 0
.param f0 = 32768

VSUP vsup 0 {vdd}
* the square, +-rip/2 about VDD, starts from VDD itself (two pulse trains in series), so the
* supply's mean does not step when the ripple begins
VRIPA vsup vsa PULSE(0 {rip/2} {10/f0} 5n 5n 495n 1u)
VRIPB vsa vsr PULSE(0 {-rip/2} {10/f0+500n} 5n 5n 495n 1u)
RSUP vsr vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0={xrel}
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
  let c0 = 1/32768
  * ---- run 1: release at 1.0 um
  save v(xm)
  tran 100n 0.61m 0 100n
  meas tran p1a max v(xm) from=3.0e-5 to=1.22e-4
  meas tran p1b max v(xm) from=4.88e-4 to=5.80e-4
  * keep the run's figures as variables: the next run makes a new plot
  set p1a = "$&p1a"
  set p1b = "$&p1b"
  * ---- run 2: release at 2.0 um
  alterparam xrel = 2.0e-6
  reset
  tran 100n 0.61m 0 100n
  meas tran p2a max v(xm) from=3.0e-5 to=1.22e-4
  meas tran p2b max v(xm) from=4.88e-4 to=5.80e-4
  set p2a = "$&p2a"
  set p2b = "$&p2b"
  * slopes per cycle over the 15 cycles between the windows, at the windows' mean amplitude
  let s1 = ($p1b - $p1a)/15
  let s2 = ($p2b - $p2a)/15
  let a1 = ($p1a + $p1b)/2
  let a2 = ($p2a + $p2b)/2
  let xss = a1 + s1*(a2 - a1)/(s1 - s2)
  echo "xrel_um = $&xss"
  let xssm = xss*1e-6
  * ---- run 3: release at x_ss, the square from 10 cycles on
  alterparam xrel = $&xssm
  alterparam rip = 0.1
  reset
  save v(xm) v(clk) v(vdd) v(xdut.vcm) v(xdut.cao) v(xdut.do) v(xdut.xlim.x) v(xdut.xlim.y) v(xdut.va)
  tran 50n 1.835m 0 50n
  set wr_singlescale
  set wr_vecnames
  wrdata ripple.txt v(xm) v(clk) v(vdd) v(xdut.vcm) v(xdut.cao) v(xdut.do) v(xdut.xlim.x) v(xdut.xlim.y) v(xdut.va)
end
.endc
.end
