* vt_ca pseudo-resistance
.include $ROOT/spice/vt_ca.spice
VDD vdd 0 {vdd}
IIB ib 0 1u
VVCM vcm 0 {0.47*vdd}
* PG's reset switch open
XA vdd 0 vcm vcm oout ib vdd vt_ca_ota
VINN vcm inn 0
VCAO cao vcm 0
XPR vdd 0 ib vcm inn cao vt_ca_pr
.control
set num_threads=1
dc VCAO -0.55 0.55 0.01
let vv = v(cao) - v(vcm)
let ii = i(VINN)
let n = length(vv)
let ok = abs(vv) gt 1e-3
let r = abs(vv)/(abs(ii) + 1e-30)
let rmx = vecmax(r*ok)/1e9
let i0 = floor(n/2)
let r0 = (vv[i0+1] - vv[i0-1])/(ii[i0+1] - ii[i0-1])/1e9
let r0 = abs(r0)
let rch = vecmin(r + 1e30*(1 - ok))/1e9
let rmn = rch
if r0 < rmn
  let rmn = r0
end
let rp = r[n-1]/1e9
let rn = r[0]/1e9
echo "rpr_min_gohm = $&rmn"
echo "rpr_max_gohm = $&rmx"
echo "rpr0_gohm = $&r0"
echo "rpr_pos_gohm = $&rp"
echo "rpr_neg_gohm = $&rn"
.endc
.end
