* Viotick noise at the limiter input
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* loop opened at ACT as in the loopgain bench
VSUP vdd 0 {vdd}
VROT rot 0 5
VDRV drv0 0 dc 0 ac 1
* The resonator's BRM is a B source and makes no noise. RRM, 34.6 MOhm like the fixed Rm, adds its
* 4 k T Rm at the run's temperature in series with the ideal drive, which is where Rm's own acts
ERM drv drv0 nrm 0 1
RRM nrm 0 34.6e6
XRES drv sense rot xm vt_resonator rmfix=34.6e6
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip
.include $ROOT/benches/released.spice
CREP act rot 0.3p
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f
* rate probe: v(rate) is d(DO - VCM)/dt in V/us, noiseless and loading nothing
EDO ddo 0 xdut.do xdut.vcm 1
CDO ddo drate 1u
VDO drate 0 0
HDO rate 0 VDO 1

* Noise and jitter are estimates from .noise at the opened loop's operating point: ngspice has no
* periodic noise analysis, and its devices are silent in transient
.control
set num_threads=1
if released > 0
  set f0 = 32768

  * measure DO per um of displacement at f0
  ac lin 1 $f0 $f0
  let do_per_um = mag(v(xdut.do)-v(xdut.vcm))/mag(v(xm))

  * take the slope at 1.0 um, the least swing allowed, so the jitter is an upper bound
  let a_do_mv = 1000*do_per_um*1.0
  let slope_mv_per_us = 2*pi*$f0*a_do_mv*1e-6
  echo "a_do_mv = $&a_do_mv"
  echo "slope_mv_per_us = $&slope_mv_per_us"
  set slope = $&slope_mv_per_us

  * measure the limiter's -3 dB input bandwidth
  ac dec 50 1k 1g
  let lim = mag(v(xdut.lo)/(v(xdut.do)-v(xdut.vcm)))
  meas ac lim_gain find lim at=$f0
  let lim_edge = lim_gain/sqrt(2)
  meas ac f_lim_hz when lim=lim_edge fall=1
  set fhigh = $&f_lim_hz

  * find the spot noise at f0 and Rm's share
  noise v(xdut.do,xdut.vcm) vdrv lin 1 $f0 $f0 1
  let vn_f0_nv = 1e9*onoise_spectrum
  let vn_f0_rm_nv = 1e9*onoise_rrm
  echo "vn_f0_nv = $&vn_f0_nv"
  echo "vn_f0_rm_nv = $&vn_f0_rm_nv"

  * integrate from f0/10 to the limiter's bandwidth
  * Below f0/10 successive edges see nearly the same noise. For 1/f noise the period's weighting
  * 2 (1 - cos(2 pi f/f0)) integrates to a flat 2 from f0/11.2, so f0/10 holds for flicker too
  let flow = $f0/10
  set flow = $&flow
  noise v(xdut.do,xdut.vcm) vdrv dec 50 $flow $fhigh
  let vn_do_uv = 1e6*onoise_total
  echo "vn_do_uv = $&vn_do_uv"

  * convert to period jitter
  * period jitter, sqrt(2) sigma_v/slope: the band lies far above f0, so the two edges that bound a
  * period see independent noise
  let jitter_ps = sqrt(2)*1e3*vn_do_uv/$slope
  echo "jitter_ps = $&jitter_ps"

  * integrate the noise's rate of change
  * A rate above the slope lets a limiter without hysteresis cross more than once an edge
  noise v(rate) vdrv dec 50 $flow $fhigh
  let vn_rate_mv_per_us = 1e3*onoise_total
  echo "vn_rate_mv_per_us = $&vn_rate_mv_per_us"

  * write DO's spectrum for the datasheet
  noise v(xdut.do,xdut.vcm) vdrv dec 20 10 100meg
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt onoise_spectrum
end
.endc
.end
