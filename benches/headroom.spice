* Viotick OTA headroom
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vdd 0 {vdd}
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=0
XDUT vdd 0 sense act tone test clk viotick
* first guesses for the released, running chip
.include $ROOT/benches/released.spice
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

.control
set num_threads=1
if released > 0
  op
  let hmin = 10
  foreach blk xca xdif
    foreach dev xmt xm1a xm1b xm6
      let vd = abs(@m.xdut.{$blk}.xa.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vs = abs(@m.xdut.{$blk}.xa.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let hr = 1000*(vd - vs)
      echo "hr_{$blk}_{$dev}_mv = $&hr"
      if hr < hmin*1000
        let hmin = hr/1000
      end
    end
    foreach dev xm3a xm3b xm5
      let vd = abs(@m.xdut.{$blk}.xa.{$dev}.msky130_fd_pr__nfet_01v8[vds])
      let vs = abs(@m.xdut.{$blk}.xa.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
      let hr = 1000*(vd - vs)
      echo "hr_{$blk}_{$dev}_mv = $&hr"
      if hr < hmin*1000
        let hmin = hr/1000
      end
    end
  end
  let hmin_mv = 1000*hmin
  echo "hr_min_mv = $&hmin_mv"
  * place VCM in the CA's output window, 0.15 V to VA - 0.15 V
  let va_v = v(xdut.va)
  let vcm_v = v(xdut.vcm)
  let vcm_from_centre_mv = 1000*(v(xdut.vcm) - v(xdut.va)/2)
  let room_low_v = v(xdut.vcm) - 0.15
  let room_high_v = v(xdut.va) - 0.15 - v(xdut.vcm)
  echo "va_v = $&va_v"
  echo "vcm_v = $&vcm_v"
  echo "vcm_from_centre_mv = $&vcm_from_centre_mv"
  echo "room_low_v = $&room_low_v"
  echo "room_high_v = $&room_high_v"
end
.endc
.end
