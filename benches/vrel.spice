* Power-on reset release level and timing

* supplies, one at a time through BSUP, picked by VSEL before each run
* 1: slow, 0 to 1.3 V in 1 ms, 40 V/s to 1.7 V, to 1.98 V, hold, 100 V/s down to 1.2 V
VS1 s1 0 PWL(0 0 1m 1.3 11m 1.7 12m 1.98 13m 1.98 20.8m 1.2)
* 2: 10 us ramp to vdd; 50 us at 1.0 V from 3 ms, 1 us edges; 1.62 V from 5.5 ms
VS2 s2 0 PWL(0 0 10u {vdd} 3m {vdd} 3.001m 1.0 3.051m 1.0 3.052m {vdd} 5.5m {vdd} 5.51m 1.62)
* 3: 10 ms ramp to vdd
VS3 s3 0 PWL(0 0 10m {vdd})
VSEL sel 0 1
* the second supply carries a 100 mV p-p 1 MHz square (tanh-edged) from 5.6 to 5.65 ms
BSUP vdd 0 V = v(sel) < 1.5 ? v(s1) : (v(sel) < 2.5 ? v(s2) + ((time > 5.6e-3) && (time < 5.65e-3) ? 0.05*tanh(20*sin(6.2831853e6*(time - 5.6e-3))) : 0) : v(s3))

* the chip's rail and bias, the reset on current probes
XRAIL vdd 0 va vt_rail
XBIAS va 0 ibca ibdif iblim ibbuf ibpor vcm vt_bias
VMD vdd vdp 0
VMA va vap 0
XPOR vdp vap 0 ibpor rst rstb vt_por
* a second reset whose IB never flows
XDEAD ibd 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPORD vdd va 0 ibd rstd rstbd vt_por

* block-like loads: PMOS diodes to VA on the IB lines, and the top level's wire loads
XL1 ibca ibca va va sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 ibdif ibdif va va sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 iblim iblim va va sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 ibbuf ibbuf va va sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW1 ibca 0 45f
CW2 ibdif 0 45f
CW3 iblim 0 45f
CW4 ibbuf 0 45f
CW5 ibpor 0 45f
CW6 rstb 0 100f
CW7 rst 0 60f

.option method=trap
.control
set num_threads=1
save v(vdd) v(va) v(rstb) v(rstbd) v(xpor.lok) i(vmd) i(vma)

* run 1: release and brown-out levels on the slow supply; the release comes a settling time after
* the level is passed, so the rise level is read where the level detector's output LOK rises
echo "vrel: slow ramp to 1.98 V and down to 1.2 V"
alter vsel dc = 1
tran 1u 20.8m 0 1u
let thr = 0.5*v(va)
let hi = thr + 0.2
* find each edge from the vectors: a missing edge leaves the time past the run; high is
* 0.2 V over half of VA, so a rail still at 0 V reads low
let t_rise = vecmin(time + 1*(v(xpor.lok) lt 0.5*v(vdd) + 0.2))
let t_rel = vecmin(time + 1*(v(rstb) lt hi))
let t_fall = vecmin(time + 1*((time lt t_rel) or (v(rstb) gt thr)))
if t_rise lt 1
  let vrel_rise_v = vecmax(v(vdd)*(time le t_rise))
else
  let vrel_rise_v = 0
end
if t_fall lt 1
  let vrel_fall_v = vecmin(v(vdd) + 10*(time lt 13e-3) + 10*(time gt t_fall))
else
  let vrel_fall_v = 9
end
if (t_rise lt 1) and (t_fall lt 1)
  let hyst_mv = (vrel_rise_v - vrel_fall_v)*1e3
else
  let hyst_mv = 0
end
echo "vrel_rise_v = $&vrel_rise_v"
echo "vrel_fall_v = $&vrel_fall_v"
echo "hyst_mv = $&hyst_mv"

* run 2: 10 us ramp, brown-out, ripple at 1.62 V, dead IB
echo "vrel: 10 us ramp, brown-out to 1.0 V, 1 MHz square at 1.62 V"
alter vsel dc = 2
tran 50n 5.7m 0 50n
let thr = 0.5*v(va)
let hi = thr + 0.2
let t_fast = vecmin(time + 1*(v(rstb) lt hi))
if t_fast lt 1
  let t_release_fast_us = (t_fast - 10e-6)*1e6
else
  let t_release_fast_us = 9999
end
echo "t_release_fast_us = $&t_release_fast_us"
* fired: RSTB under half of VA at some point in the dip or just after it
let low_dip = vecmin(v(rstb) - thr + 10*(time lt 3e-3) + 10*(time gt 3.06e-3))
let bo_fired = low_dip lt 0
let t_back = vecmin(time + 1*((time lt 3.06e-3) or (v(rstb) lt hi)))
if (bo_fired gt 0) and (t_back lt 1)
  let bo_release_us = (t_back - 3.052e-3)*1e6
else
  let bo_release_us = 9999
end
echo "bo_fired = $&bo_fired"
echo "bo_release_us = $&bo_release_us"
let low_rip = vecmin(v(rstb) - thr + 10*(time lt 5.55e-3))
let ripple_fired = low_rip lt 0
echo "ripple_fired = $&ripple_fired"
let high_dead = vecmax(v(rstbd) - hi)
let dead_released = high_dead gt 0
echo "dead_released = $&dead_released"

* run 3: 10 ms ramp to vdd; the release must follow the ramp's end
echo "vrel: 10 ms ramp"
alter vsel dc = 3
tran 1u 14m 0 1u
let thr = 0.5*v(va)
let hi = thr + 0.2
let t_slow = vecmin(time + 1*(v(rstb) lt hi))
if t_slow lt 1
  let t_release_slow_us = (t_slow - 10e-3)*1e6
  let vdd_release_slow_v = vecmax(v(vdd)*(time le t_slow))
else
  let t_release_slow_us = -9999
  let vdd_release_slow_v = 0
end
echo "t_release_slow_us = $&t_release_slow_us"
echo "vdd_release_slow_v = $&vdd_release_slow_v"
* current of the reset from VDD and VA, released, at vdd
meas tran i_vdd avg i(vmd) from=13.5m to=14m
meas tran i_va avg i(vma) from=13.5m to=14m
let i_por_na = (i_vdd + i_va)*1e9
echo "i_por_na = $&i_por_na"
.endc
.end
