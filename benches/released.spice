* Viotick released-state guesses
* First guesses for an operating point of the running chip: VCM's slow filter node, and the reset
* released, with vt_por's latch and the limiter's output-stage releases in their released states.
* Without them the operating point can fall back to ngspice's transient one, whose ramp starts the
* power-on reset and leaves the chip in reset for the .ac or .noise that follows.
.nodeset v(xdut.vcm)={0.47*vdd} v(xdut.rst)=0 v(xdut.rstb)={0.957*vdd}
.nodeset v(xdut.xpor.lok)={vdd} v(xdut.xpor.set)={vdd} v(xdut.xpor.rsti)=0
.nodeset v(xdut.xlim.rstd)={0.957*vdd} v(xdut.xlim.rsts)={0.957*vdd} v(xdut.xlim.rd)={0.957*vdd}
.nodeset v(xdut.xlim.rdb)=0 v(xdut.xlim.rstl)=0
.nodeset v(xdut.xlim.i5)={0.51*vdd} v(xdut.xlim.vmf)={0.51*vdd}
