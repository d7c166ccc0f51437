* startrest: start from rest at 1 nm
.include $ROOT/benches/resonator.spice
.include $ROOT/spice/viotick.spice

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 1 nm
XRES act sense rot xm vt_resonator x0=1e-9
XDUT vdd 0 sense act tone test clk viotick
* a first guess for VCM's slow filter node: without it the operating point can fall back to a
* transient one that leaves VCM and the charge amplifier unsettled
.nodeset v(xdut.vcm)={0.47*vdd}

* tester: TEST low, TONE at VCM's level
VTST tst 0 0
RTST tst test 1k
VTON ton 0 {0.47*vdd}
RTON ton tone 1k
* counter's clock load
CCLK clk 0 20f

.control
set num_threads=1

* run 100 cycles
save v(xm)
tran 20n 3.06m 0 20n

* take the swing in cycles 2 to 4 and 97 to 100
meas tran pah max v(xm) from=30.5u to=122u
meas tran pal min v(xm) from=30.5u to=122u
meas tran pbh max v(xm) from=2.96m to=3.06m
meas tran pbl min v(xm) from=2.96m to=3.06m
* half the peak-to-peak: the electrodes' DC levels deflect the mass by a fraction of a nm, so a
* plain maximum can be negative when the swing is small
let pk_first_nm = (pah - pal)*500
let pk_last_nm = (pbh - pbl)*500
let growth = pk_last_nm/pk_first_nm
echo "pk_first_nm = $&pk_first_nm"
echo "pk_last_nm = $&pk_last_nm"
echo "growth = $&growth"
.endc
.end
