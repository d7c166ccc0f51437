* vt_lim small-signal gain
.option rshunt=1e15
VDD vdd 0 dc {vdd} ac 0
* VA 80 mV under VDD, as the rail leaves it
VVA va 0 dc {vdd-0.08} ac 0
IIB ib 0 1u
IIB2 ib2 0 1u
* VCM at VA/2 through the chip's DC source resistance (1.5 MOhm)
VVCM vcmsrc 0 {(vdd-0.08)/2}
RVCM vcmsrc vcm 1.5meg
CVCM vcm 0 20p
VDO dos 0 dc {(vdd-0.08)/2} ac 1
RDO dos do 20k

XLIM vdd va 0 do vcm lo clk ib va vt_lim
XDG vdd 0 lo dg vt_degain
XBUF vdd 0 dg act ib2 vt_buf
CACT act 0 0.35p
CCLK clk 0 20f

.control
set num_threads=1
op
let lo_rest_v = v(lo) - v(vdd)/2
let i_rest_ua = -1e6*(i(vdd) + i(vva))
* VCM's offset from its source at rest: what leaks into it
let vcm_rest_mv = 1e3*(v(vcm) - (v(vdd) - 0.08)/2)
echo "lo_rest_v = $&lo_rest_v"
echo "i_rest_ua = $&i_rest_ua"
echo "vcm_rest_mv = $&vcm_rest_mv"
ac lin 1 32768 32768
let h = v(lo)/v(do)
let gain_vv = mag(h)
let phase_deg = 180/pi*cph(h)
echo "gain_vv = $&gain_vv"
echo "phase_deg = $&phase_deg"
ac lin 1 1meg 1meg
let g1 = mag(v(lo)/v(do))
echo "gain_1meg_vv = $&g1"
set g1v = "$&g1"
alter @vdo[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let vdd_ir_vv = mag(v(lo))/$g1v
echo "vdd_ir_vv = $&vdd_ir_vv"
.endc
.end
