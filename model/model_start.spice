* model's start from 1 pm
.include $ROOT/benches/resonator.spice
.include params.spice

* supply through 1 Ohm, rotor at 5 V
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VROT rot 0 5

* resonator released at 1 pm, the model in the chip's place
XRES act sense rot xm vt_resonator x0=1e-12
NDUT vdd 0 sense act clk viotick
CCLK clk 0 20f

.control
pre_osdi viotick.osdi
set num_threads=1

* run until 90 % of the model's own steady swing, written in by meas.model
save v(xm)
stop when v(xm) > @X90@
tran 100n 200m 0 100n
meas tran t90 when v(xm)=@X90@ rise=1
let t90_ms = 1e3*t90
echo "t90_ms = $&t90_ms"
.endc
.end
