* headroom: every OTA device's vds - vdsat at the operating point (DR3)
*
* The whole chip at rest (TEST low, the resonator released at 0: no motion), so each OTA sits at
* its own operating point; meant for ss_cold (1.62 V, -40 C), where headroom is least.  Printed, in
* mV, |vds| - |vdsat| of each device of vt_ca's and vt_diff's OTAs (hr_ca_*, hr_dif_*) and the
* least of them (hr_min_mv).  The swing's extremes during the 2.0 um envelope come from the
* envelope bench at the same corner (cao_min_v, cao_max_v, do_min_v, do_max_v).
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vdd 0 {vdd}
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=0
XDUT vdd 0 sense act tone test clk viotick
* a first guess for VCM's slow filter node: without it the operating point can fall back to a
* transient one that leaves VCM and the charge amplifier unsettled
.nodeset v(xdut.vcm)={0.47*vdd}
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
CCLK clk 0 20f

.control
set num_threads=1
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
.endc
.end
