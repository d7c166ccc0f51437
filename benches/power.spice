* power: supply power at 1.8 V, 27 C, oscillating, averaged over whole cycles
*
* The whole chip sustains the resonator released at 1.5 um; the supply current is averaged from the
* 5th to the 25th rising edge of CLK (20 whole cycles), times the source's voltage; the supply comes
* through 1 Ohm as in the other chip benches.  The counter's clock load (20 fF) is on CLK.
* Fixed step: trap, 20 ns maximum; reltol 1e-4 from the sign-off header.
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.5e-6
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
save v(clk) v(vdd) v(vsup) i(vsup)
tran 20n 0.8m 0 20n
let vh = v(vdd)[0]/2
meas tran t5 when v(clk)=$&vh rise=5
meas tran t25 when v(clk)=$&vh rise=25
meas tran iavg avg i(vsup) from=t5 to=t25
let p = -iavg*1e6*v(vsup)[0]
echo "p_uw = $&p"
.endc
.end
