* Viotick open-loop gain at f0
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vdd 0 {vdd}
VROT rot 0 5
VDRV drv 0 dc 0 ac 1
XRES drv sense rot xm vt_resonator rmfix=34.6e6
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip
.include $ROOT/benches/released.spice
* the operating point at SPICE's default reltol, with KLU: at 1e-4, or with the default sparse
* solver, Newton's method does not settle in some mismatch samples at ss_cold and ff_cold, where
* the pseudo-resistors' nodes carry only picoamperes; this deck runs no .noise
.option reltol=1e-3
.option klu
CREP act rot 0.3p
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

.control
set num_threads=1
if released > 0
  ac lin 1 32768 32768
  let h = v(act)/v(drv)
  let g = db(h)
  let ph = 180/pi*cph(h)
  echo "gain_db = $&g"
  echo "phase_err_deg = $&ph"
  let hca = (v(xdut.cao)-v(xdut.vcm))/v(drv)
  let hdi = (v(xdut.do)-v(xdut.vcm))/(v(xdut.cao)-v(xdut.vcm))
  let hli = v(xdut.lo)/(v(xdut.do)-v(xdut.vcm))
  let hac = v(act)/v(xdut.lo)
  let ca_gain_db = db(hca)
  let ca_phase_deg = 180/pi*cph(hca)
  let dif_gain = mag(hdi)
  let dif_phase_deg = 180/pi*cph(hdi)
  let lim_gain = mag(hli)
  let lim_phase_deg = 180/pi*cph(hli)
  let act_gain = mag(hac)
  let act_phase_deg = 180/pi*cph(hac)
  echo "ca_gain_db = $&ca_gain_db"
  echo "ca_phase_deg = $&ca_phase_deg"
  echo "dif_gain = $&dif_gain"
  echo "dif_phase_deg = $&dif_phase_deg"
  echo "lim_gain = $&lim_gain"
  echo "lim_phase_deg = $&lim_phase_deg"
  echo "act_gain = $&act_gain"
  echo "act_phase_deg = $&act_phase_deg"

  * sweep f0 +-0.2 % for the datasheet plot
  * the span is seven of the resonator's 18 Hz bandwidths: 41 points resolve its peak and phase slope
  ac lin 41 32702.464 32833.536
  let loop_re = real(v(act)/v(drv))
  let loop_im = imag(v(act)/v(drv))
  set wr_singlescale
  set wr_vecnames
  wrdata loopgain.txt loop_re loop_im
end
.endc
.end
