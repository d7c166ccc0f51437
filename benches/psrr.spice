* Viotick supply transfer
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* AC 1 V on VDD through 1 Ohm; the loop opened at ACT as in the loopgain bench
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vdd 1
VROT rot 0 5
VDRV drv 0 0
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

.control
set num_threads=1
if released > 0
  op
  let va_v = v(xdut.va)
  let drop_mv = 1000*(v(vdd) - v(xdut.va))
  echo "va_v = $&va_v"
  echo "va_drop_mv = $&drop_mv"
  * print each node's transfer from VDD at 0.1, 0.3, 1, 3 and 10 MHz, mV/V (VA in V/V)
  foreach f 0p1 0p3 1 3 10
    * name the two lowest frequencies in kHz for ac
    set hz = {$f}meg
    strcmp tenth $f 0p1
    if $tenth = 0
      set hz = 100k
    end
    strcmp third $f 0p3
    if $third = 0
      set hz = 300k
    end
    ac lin 1 $hz $hz
    let va = mag(v(xdut.va))
    let vcm = 1000*mag(v(xdut.vcm))
    let cao = 1000*mag(v(xdut.cao) - v(xdut.vcm))
    let do = 1000*mag(v(xdut.do) - v(xdut.vcm))
    let lim = 1000*mag(v(xdut.xlim.x) - v(xdut.xlim.y))
    echo "va_{$f}m_vv = $&va"
    echo "vcm_{$f}m_mvv = $&vcm"
    echo "cao_{$f}m_mvv = $&cao"
    echo "do_{$f}m_mvv = $&do"
    echo "lim_{$f}m_mvv = $&lim"
  end
end
.endc
.end
