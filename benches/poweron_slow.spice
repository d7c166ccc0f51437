* Viotick start from a slow supply ramp
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* ramp VDD from 0 in 10 ms, the slowest ramp the reset must wait out
VSUP vsup 0 PWL(0 0 10m {vdd})
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1e-9
XDUT vdd 0 sense act tone test clk viotick
VTST tst 0 0
RTST tst test 1k
* the tester's tone source follows the supply at VCM's ratio
BTON ton 0 V = 0.47*v(vsup)
RTON ton tone 1k
CCLK clk 0 20f

* KLU: about a fifth faster than the default solver on the extracted chip; this deck runs no .noise
.option klu
.control
set num_threads=1
save v(xm) v(vdd) v(xdut.rstb) v(xdut.xpor.lok) v(xdut.va) v(xdut.cao) v(xdut.vcm) v(xdut.xlim.i5) v(xdut.xlim.vmf)
* stop once the displacement reaches 10 nm, ten times its release
stop when v(xm) > 0.01
stop when v(xm) < -0.01
* the growth figure reads no period: a 500 ns step (61 a cycle), as in the fast ramp's bench
tran 500n 16.01m 0 500n
let tend = time[length(time)-1]

* levels at the ramp's end
meas tran cao_end find v(xdut.cao) at=10m
meas tran vcm_end find v(xdut.vcm) at=10m
meas tran i5_end find v(xdut.xlim.i5) at=10m
meas tran vmf_end find v(xdut.xlim.vmf) at=10m
let caovcm_end_mv = 1000*(cao_end - vcm_end)
let inv_off_end_mv = 1000*(i5_end - vmf_end)
echo "caovcm_end_mv = $&caovcm_end_mv"
echo "inv_off_end_mv = $&inv_off_end_mv"

* the release level: VDD where the level detector's output last rises through half of VDD
let lok_mid = v(xdut.xpor.lok) - 0.5*v(vdd)
let lok_end = lok_mid[length(time)-1]
if lok_end > 0
  meas tran tlok when lok_mid=0 rise=last
  meas tran vlok find v(vdd) at=tlok
  let vrel_v = vlok
else
  let vrel_v = 0
end
echo "vrel_v = $&vrel_v"

* the last release: RSTB through half of VA; a reset still held prints failing figures
let rstb_mid = v(xdut.rstb) - 0.5*v(xdut.va)
let rstb_end = rstb_mid[length(time)-1]
if rstb_end > 0
  meas tran trel when rstb_mid=0 rise=last
  meas tran vrel find v(vdd) at=trel
  meas tran cao_rel find v(xdut.cao) at=trel
  meas tran vcm_rel find v(xdut.vcm) at=trel
  meas tran i5_rel find v(xdut.xlim.i5) at=trel
  meas tran vmf_rel find v(xdut.xlim.vmf) at=trel
  let t_release_ms = (trel - 10m)*1e3
  let vdd_release_v = vrel
  let caovcm_rel_mv = 1000*(cao_rel - vcm_rel)
  let inv_off_rel_mv = 1000*(i5_rel - vmf_rel)
  echo "caovcm_rel_mv = $&caovcm_rel_mv"
  echo "inv_off_rel_mv = $&inv_off_rel_mv"
else
  let t_release_ms = 99
  let vdd_release_v = 0
end
echo "vdd_release_v = $&vdd_release_v"
echo "t_release_ms = $&t_release_ms"

* report the run's end when 10 nm is never reached: a failing figure, not a skip
let xend = abs(v(xm)[length(time)-1])
if xend >= 0.01
  let t_grow_ms = (tend - 10m)*1e3
  let grew = 1
else
  let t_grow_ms = 6
  let grew = 0
end
echo "grew = $&grew"
echo "t_grow_ms = $&t_grow_ms"
.endc
.end
