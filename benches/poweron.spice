* Viotick power-on start
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* ramp VDD from 0 in 10 us: the operating point is the unpowered chip
VSUP vsup 0 PWL(0 0 10u {vdd})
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
save v(xm) v(xdut.rstb) v(xdut.xlim.rstd)
* stop once the displacement reaches 10 nm, ten times its release
stop when v(xm) > 0.01
stop when v(xm) < -0.01
* the growth figure reads no period: a 500 ns step (61 a cycle) gives the 100 ns one's figure within 0.2 %
tran 500n 6.01m 0 500n
let tend = time[length(time)-1]
meas tran trel when v(xdut.rstb)=0.5 rise=last
let t_release_us = (trel - 10u)*1e6
echo "t_release_us = $&t_release_us"
* measure the limiter's output-stage release after RSTB (its own delay)
meas tran trstd when v(xdut.xlim.rstd)=0.5 rise=last
let t_lim_delay_us = (trstd - trel)*1e6
echo "t_lim_delay_us = $&t_lim_delay_us"
* report the run's end when 10 nm is never reached: a failing figure, not a skip
let xend = abs(v(xm)[length(time)-1])
if xend >= 0.01
  let t_grow_ms = (tend - 10u)*1e3
  let grew = 1
else
  let t_grow_ms = 6
  let grew = 0
end
echo "grew = $&grew"
echo "t_grow_ms = $&t_grow_ms"
.endc
.end
