* Viotick released-state guesses

* guess the running chip
.nodeset v(xdut.vcm)={0.47*vdd} v(xdut.rst)=0 v(xdut.rstb)={0.957*vdd}
.nodeset v(xdut.xpor.lok)={vdd} v(xdut.xpor.set)={vdd} v(xdut.xpor.rsti)=0
.nodeset v(xdut.xpor.o1b)={vdd} v(xdut.xpor.lb)=0 v(xdut.xpor.u1)={vdd}
.nodeset v(xdut.xpor.s)={0.69*vdd} v(xdut.xpor.rft)={0.69*vdd} v(xdut.xpor.o2)=0.3
.nodeset v(xdut.xlim.rstd)={0.957*vdd} v(xdut.xlim.rsts)={0.957*vdd} v(xdut.xlim.rd)={0.957*vdd}
.nodeset v(xdut.xlim.rdb)=0 v(xdut.xlim.rstl)=0
.nodeset v(xdut.xlim.i5)={0.51*vdd} v(xdut.xlim.vmf)={0.51*vdd}

* check the released state
* Newton's method can land on a chip held in reset or on a latched stage with no note, so the
* bench runs its analysis only where released = 1
.control
* solve the operating point by Newton's method, with gmin and source stepping, and never by
* ngspice's transient fallback, whose ramp starts the reset: a point not found is an error
optran 1 1 1 0 0 0
op

* solve it again from there, as each analysis that follows does: a point reached by gmin or source
* stepping can hold a nearby state, with the charge amplifier railed, that only this second solve
* shows (a loopgain sample at ss_cold read -77 dB)
op

* print the state there
let op_rstb = v(xdut.rstb)/v(xdut.va)
let op_lok = v(xdut.xpor.lok)/v(vdd)
let op_set = v(xdut.xpor.set)/v(vdd)
let op_lo = v(xdut.lo)/v(vdd)
let op_i5_mv = 1000*(v(xdut.xlim.i5) - v(xdut.xlim.vmf))
let op_st1_mv = 1000*(v(xdut.xlim.a1x) - v(xdut.xlim.a1y))
let op_st4_mv = 1000*(v(xdut.xlim.a4x) - v(xdut.xlim.a4y))
let op_ca_mv = 1000*(v(xdut.cao) - v(xdut.vcm))
let vcm_rest_mv = 1000*(v(xdut.vcm) - 0.5*v(xdut.va))
echo "op_rstb = $&op_rstb"
echo "op_lok = $&op_lok"
echo "op_set = $&op_set"
echo "op_lo = $&op_lo"
echo "op_i5_mv = $&op_i5_mv"
echo "op_st1_mv = $&op_st1_mv"
echo "op_st4_mv = $&op_st4_mv"
echo "op_ca_mv = $&op_ca_mv"
echo "vcm_rest_mv = $&vcm_rest_mv"

* judge it: reset released, detector and rise detector high, no stage latched, output at its trip,
* the charge amplifier at VCM
let released = (op_rstb gt 0.9)*(op_lok gt 0.9)*(op_set gt 0.9)*(op_lo gt 0.25)*(op_lo lt 0.75)
let released = released*(abs(op_i5_mv) lt 20)*(abs(op_st1_mv) lt 150)*(abs(op_st4_mv) lt 150)
let released = released*(abs(op_ca_mv) lt 50)
echo "released = $&released"
if released < 1
  echo "error: the operating point is not the released state; no analysis runs"
end
.endc
