* model's releases
.include $ROOT/benches/resonator.spice
.include params.spice
.param xrel = 1.0e-6

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at xrel, the model in the chip's place
XRES act sense rot xm vt_resonator x0={xrel}
NDUT vdd 0 sense act clk viotick
CCLK clk 0 20f

.control
pre_osdi viotick.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 20 cycles from 1.0 um
save v(xm)
tran 100n 0.61m 0 100n
wrdata model1.txt v(xm)

* run 20 cycles from 2.0 um
alterparam xrel = 2.0e-6
reset
save v(xm)
tran 100n 0.61m 0 100n
wrdata model2.txt v(xm)
.endc
.end
