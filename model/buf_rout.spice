* vt_buf output resistance for the model
VDD vdd 0 {vdd}
IIB ib 0 1u

* DG at the middle of its swing
VDG dg 0 {0.217*vdd}
XBUF vdd 0 dg act ib vt_buf
IAC 0 act DC 0 AC 1

.control
set num_threads=1
ac lin 1 32768 32768
let rout_ohm = mag(v(act))
echo "rout_ohm = $&rout_ohm"
.endc
.end
