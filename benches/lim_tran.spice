* vt_lim large-signal edges
.option rshunt=1e15
VDD vdd 0 {vdd}
* VA 80 mV under VDD, as the rail leaves it: a leak from the VDD domain into VCM shows
VVA va 0 {vdd-0.08}
IIB ib 0 1u
IIB2 ib2 0 1u
* VCM at VA/2 through the chip's DC source resistance (1.5 MOhm)
VVCM vcmsrc 0 {(vdd-0.08)/2}
RVCM vcmsrc vcm 1.5meg
CVCM vcm 0 20p
VDO dos 0 dc {0.47*vdd} sin({0.47*vdd} 0.3 32768 0 0 0)
RDO dos do 20k

* 0 V ammeters split the supply current by block (IB currents return through the IB diodes)
VAL vdd vddl 0
VAB vdd vddb 0
XLIM vddl va 0 do vcm lo clk ib va vt_lim
XDG vddb 0 lo dg vt_degain
XBUF vddb 0 dg act ib2 vt_buf
CACT act 0 0.35p
CCLK clk 0 20f

.control
set num_threads=1
save v(do) v(lo) v(act) v(clk) i(vdd) v(vdd) i(val) i(vab) i(vva) v(vcm)
tran 20n 244.14u 0 20n
let vd = v(vdd)[0]
let vh = vd/2
let vm = 0.47*vd
let t0 = 5/32768
let t1 = 8/32768
let tq = 5.25/32768
meas tran tdr when v(do)=vm rise=1 from=tq
meas tran tlr when v(lo)=vh rise=1 from=tq
meas tran tdf when v(do)=vm fall=1 from=tq
meas tran tlf when v(lo)=vh fall=1 from=tq
let delay_rise_ns = 1e9*(tlr - tdr)
let delay_fall_ns = 1e9*(tlf - tdf)
meas tran tlr2 when v(lo)=vh rise=2 from=tq
let lo_duty = (tlf - tlr)/(tlr2 - tlr)
let lo_duty = lo_duty + (lo_duty lt 0)
meas tran amax max v(act) from=t0 to=t1
meas tran amin min v(act) from=t0 to=t1
let act_pp_v = amax - amin
let g_act = act_pp_v/vd
let act_mid_v = (amax + amin)/2
let a10 = amin + 0.1*act_pp_v
let a50 = amin + 0.5*act_pp_v
let a90 = amin + 0.9*act_pp_v
meas tran ar1 when v(act)=a10 rise=1 from=tq
meas tran ar9 when v(act)=a90 rise=1 from=tq
meas tran af9 when v(act)=a90 fall=1 from=tq
meas tran af1 when v(act)=a10 fall=1 from=tq
meas tran ar5 when v(act)=a50 rise=1 from=tq
meas tran af5 when v(act)=a50 fall=1 from=tq
let act_rise_ns = 1e9*(ar9 - ar1)
let act_fall_ns = 1e9*(af1 - af9)
let act_skew_ns = 1e9*((ar5 - tdr) - (af5 - tdf))
meas tran iavg avg i(vdd) from=t0 to=t1
meas tran iaav avg i(vva) from=t0 to=t1
let i_ua = -1e6*(iavg + iaav)
meas tran ilav avg i(val) from=t0 to=t1
meas tran ibav avg i(vab) from=t0 to=t1
* the limiter's VDD and VA currents
let i_lim_ua = 1e6*(ilav - iaav)
let i_dgbuf_ua = 1e6*ibav
meas tran cmax max v(clk) from=t0 to=t1
meas tran cmin min v(clk) from=t0 to=t1
let clk_swing_v = cmax - cmin
meas tran vcmax max v(vcm) from=t0 to=t1
meas tran vcmin min v(vcm) from=t0 to=t1
let vcm_pp_uv = 1e6*(vcmax - vcmin)
let ivcm_na = 1e9*(vcmax - vcmin)/2*(1/1.5e6 + 2*3.141592653589793*32768*20e-12)
* VCM's offset from its source over the measured cycles (a leak's DC part)
meas tran vcavg avg v(vcm) from=t0 to=t1
let vcm_off_mv = 1e3*(vcavg - (vd - 0.08)/2)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "lo_duty = $&lo_duty"
echo "act_pp_v = $&act_pp_v"
echo "g_act = $&g_act"
echo "act_mid_v = $&act_mid_v"
echo "act_rise_ns = $&act_rise_ns"
echo "act_fall_ns = $&act_fall_ns"
echo "act_skew_ns = $&act_skew_ns"
echo "i_ua = $&i_ua"
echo "i_lim_ua = $&i_lim_ua"
echo "i_dgbuf_ua = $&i_dgbuf_ua"
echo "clk_swing_v = $&clk_swing_v"
echo "vcm_pp_uv = $&vcm_pp_uv"
echo "ivcm_na = $&ivcm_na"
echo "vcm_off_mv = $&vcm_off_mv"
wrdata lim_tran.txt v(do) v(lo) v(act) v(clk)
.endc
.end
