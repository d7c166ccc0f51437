* Power-on reset release level and timing

* supplies, one at a time through BSUP, picked by VSEL before each run
* 1: slow, 0 to 1.3 V in 1 ms, 40 V/s to 1.7 V, to 1.98 V, hold; down to 1.5 V, 40 V/s to 1.3 V, to 0 V
VS1 s1 0 PWL(0 0 1m 1.3 11m 1.7 12m 1.98 15m 1.98 16m 1.5 21m 1.3 23m 0 23.5m 0)
* 2: 10 us ramp to vdd; 50 us at 1.0 V from 3 ms, 1 us edges; 1.62 V from 5.5 ms
VS2 s2 0 PWL(0 0 10u {vdd} 3m {vdd} 3.001m 1.0 3.051m 1.0 3.052m {vdd} 5.5m {vdd} 5.51m 1.62)
* 3: 10 ms ramp to vdd
VS3 s3 0 PWL(0 0 10m {vdd})
* 4: plateau at VPL from below, 1 ms ramp, held 5 ms
* 5: 1 ms ramp to 1.98 V, held to 4 ms, down to VPL in 1 ms, held 5 ms
VPL pl 0 1.2
VSEL sel 0 1
* the second supply carries a 100 mV p-p 1 MHz square (tanh-edged) from 5.6 to 5.65 ms
BSUP vdd 0 V = v(sel) < 1.5 ? v(s1) : (v(sel) < 2.5 ? v(s2) + ((time > 5.6e-3) && (time < 5.65e-3) ? 0.05*tanh(20*sin(6.2831853e6*(time - 5.6e-3))) : 0) : (v(sel) < 3.5 ? v(s3) : (v(sel) < 4.5 ? v(pl)*min(time/1e-3, 1) : (time < 1e-3 ? 1.98*time/1e-3 : (time < 4e-3 ? 1.98 : 1.98 - (1.98 - v(pl))*min((time - 4e-3)/1e-3, 1))))))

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

* run 1: LOK's static transfer, 0 to 1.98 V and back to 0 V; an edge is LOK crossing half of VDD
* with VDD above 0.1 V; expected: one rise at V_REL, one fall at the re-fire level
echo "vrel: slow ramp 0 to 1.98 V and back to 0 V"
alter vsel dc = 1
tran 1u 23.5m 0 1u
let thr = 0.5*v(va)
let hi = thr + 0.2
let lb = (v(xpor.lok) gt 0.5*v(vdd)) and (v(vdd) gt 0.1)
let n = length(lb)
let te = time[1,n-1]
let ve = v(vdd)[1,n-1]
let de = lb[1,n-1] - lb[0,n-2]
let ramp_lok_edges = floor(mean(abs(de))*(n-1) + 0.5)
echo "ramp_lok_edges = $&ramp_lok_edges"
* list each edge: VDD there, + for a rise, - for a fall
let tprev = -1
let k = 1
let ramp_edge1_v = 0
let ramp_edge2_v = 0
while (k le ramp_lok_edges) and (k le 8)
  let tk = vecmin(te + 1*((abs(de) lt 0.5) or (te le tprev)))
  let sk = vecmax(de*(te eq tk)) + vecmin(de*(te eq tk))
  let vk = sk*vecmax(ve*(te eq tk))
  if k eq 1
    let ramp_edge1_v = vk
  end
  if k eq 2
    let ramp_edge2_v = vk
  end
  if k gt 2
    echo "ramp_edge$&k""_v = $&vk"
  end
  let tprev = tk
  let k = k + 1
end
echo "ramp_edge1_v = $&ramp_edge1_v"
echo "ramp_edge2_v = $&ramp_edge2_v"
* V_REL: LOK's first rise; the re-fire level: its first fall after RSTB's release
let t_rise = vecmin(time + 1*(lb lt 0.5))
let t_rel = vecmin(time + 1*(v(rstb) lt hi))
let t_fall = vecmin(time + 1*((time lt t_rel) or (lb gt 0.5)))
if t_rise lt 1
  let vrel_rise_v = vecmax(v(vdd)*(time le t_rise))
else
  let vrel_rise_v = 0
end
if t_rel lt 15e-3
  let ramp_released = 1
else
  let ramp_released = 0
end
if t_fall lt 1
  let vrel_fall_v = vecmin(v(vdd) + 10*(time lt t_rel) + 10*(time gt t_fall))
else
  let vrel_fall_v = 9
end
if (t_rise lt 1) and (t_fall lt 1)
  let hyst_mv = (vrel_rise_v - vrel_fall_v)*1e3
else
  let hyst_mv = 0
end
echo "vrel_rise_v = $&vrel_rise_v"
echo "ramp_released = $&ramp_released"
echo "vrel_fall_v = $&vrel_fall_v"
echo "hyst_mv = $&hyst_mv"
* LOK's highest reading against half of VDD below V_REL before the release, and below the
* re-fire level after it (negative: below)
let below = ((time lt t_rel) and (v(vdd) lt vrel_rise_v - 0.002)) or ((time gt t_rel) and (v(vdd) lt vrel_fall_v - 0.002))
let lok_below_max_v = vecmax((v(xpor.lok) - 0.5*v(vdd))*below*(v(vdd) gt 0.1) - 9*(1 - below*(v(vdd) gt 0.1)))
echo "lok_below_max_v = $&lok_below_max_v"
* keep the re-fire level for run 5; a missing one parks that plateau at 1.3 V
if vrel_fall_v lt 2
  let vpl5 = vrel_fall_v - 0.02
else
  let vpl5 = 1.3
end
set vpl5 = "$&vpl5"

* runs 4: plateaus from below, 1 ms ramp, 5 ms held; RST must hold and LOK stay low
alter vsel dc = 4
foreach lv 12 13 14
  let vpl = $lv/10
  alter vpl dc = $&vpl
  echo "vrel: plateau at $&vpl V from below"
  tran 1u 6m 0 1u
  let thr = 0.5*v(va)
  let lb = (v(xpor.lok) gt 0.5*v(vdd)) and (v(vdd) gt 0.1)
  let n = length(lb)
  let de = lb[1,n-1] - lb[0,n-2]
  let ne = floor(mean(abs(de))*(n-1) + 0.5)
  echo "plat{$lv}_lok_edges = $&ne"
  let lmax = vecmax((v(xpor.lok) - 0.5*v(vdd))*(v(vdd) gt 0.1))
  echo "plat{$lv}_lok_max_v = $&lmax"
  * held: RSTB under half of VA from the plateau's start to the end
  let rmax = vecmax(v(rstb) - thr - 9*(time lt 1e-3))
  let held = rmax lt 0
  echo "plat{$lv}_rst_held = $&held"
end

* run 5: released at 1.98 V, then down to 20 mV under the re-fire level, held 5 ms; RST must fire
* and hold
alter vsel dc = 5
alter vpl dc = $vpl5
echo "vrel: plateau at $vpl5 V from above"
tran 1u 10m 0 1u
let thr = 0.5*v(va)
let hi = thr + 0.2
let lb = (v(xpor.lok) gt 0.5*v(vdd)) and (v(vdd) gt 0.1)
let n = length(lb)
let de = lb[1,n-1] - lb[0,n-2]
let above_lok_edges = floor(mean(abs(de))*(n-1) + 0.5)
echo "above_lok_edges = $&above_lok_edges"
let rmin = vecmin(v(rstb) - hi + 9*(time lt 3.5e-3) + 9*(time gt 4e-3))
let above_released = rmin gt 0
echo "above_released = $&above_released"
* fired: RSTB's first fall under half of VA after the release, no later than 1 ms into the
* plateau (at 5 ms), and under half of VA from there to the end
let t_fire = vecmin(time + 1*((time lt 4e-3) or (v(rstb) gt thr)))
if t_fire lt 6e-3
  let above_fire_us = (t_fire - 5e-3)*1e6
  let rmax = vecmax(v(rstb) - thr - 9*(time lt t_fire))
  let above_rst_held = rmax lt 0
else
  let above_fire_us = 9999
  let above_rst_held = 0
end
echo "above_fire_us = $&above_fire_us"
echo "above_rst_held = $&above_rst_held"
* LOK's highest reading against half of VDD from 1 ms into the plateau
let lmax = vecmax((v(xpor.lok) - 0.5*v(vdd)) - 9*(time lt 6e-3))
echo "above_lok_max_v = $&lmax"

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
* LOK's last rise on this ramp, as the chip's power-on bench reads it
let lb = (v(xpor.lok) gt 0.5*v(vdd)) and (v(vdd) gt 0.1)
let n = length(lb)
let te = time[1,n-1]
let ve = v(vdd)[1,n-1]
let de = lb[1,n-1] - lb[0,n-2]
let slow_lok_edges = floor(mean(abs(de))*(n-1) + 0.5)
echo "slow_lok_edges = $&slow_lok_edges"
* V_REL as the chip's slow power-on bench reads it: VDD at LOK's last rise on this ramp
let t_lok = vecmax(te*(de gt 0.5))
if t_lok gt 0
  let vrel_10ms_v = vecmax(ve*(te eq t_lok))
else
  let vrel_10ms_v = 0
end
echo "vrel_10ms_v = $&vrel_10ms_v"
* current of the reset from VDD and VA, released, at vdd
meas tran i_vdd avg i(vmd) from=13.5m to=14m
meas tran i_va avg i(vma) from=13.5m to=14m
let i_por_na = (i_vdd + i_va)*1e9
echo "i_por_na = $&i_por_na"
.endc
.end
