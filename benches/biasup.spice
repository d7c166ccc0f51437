* biasup: bias start-up from a supply ramp

* supplies: 10 us and 1 ms ramps
VFAST vf 0 PWL(0 0 10u {vdd})
VSLOW vs 0 PWL(0 0 1m {vdd})

* one bias block on each ramp; IBPOR unloaded
XBF vf 0 cf df lf bf porf vcmf vt_bias
XBS vs 0 cs ds ls bs pors vcms vt_bias

* block-like loads: PMOS diodes to the supply (the blocks' IB input), current sensed in the CA's one
VMF vf vfm 0
XLF1 cf cf vfm vfm sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 df df vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF3 lf lf vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF4 bf bf vf vf sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMS vs vsm 0
XLS1 cs cs vsm vsm sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2 ds ds vs vs sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS3 ls ls vs vs sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS4 bs bs vs vs sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 20n 2m 0 20n
let ifast = i(VMF)
let islow = i(VMS)

* final currents, 1 ms after the slow ramp ends
meas tran if_end find ifast at=1.99m
meas tran is_end find islow at=1.99m
let ibf = if_end*1e6
let ibs = is_end*1e6
echo "ib_fast_ua = $&ibf"
echo "ib_slow_ua = $&ibs"

* time to 90 %; a core outside half to twice its nominal 1 uA fails with the whole run
if ibf >= 0.5 and ibf <= 2
  let lf = 0.9*if_end
  meas tran tf90 when ifast=lf cross=last
  let t_fast = (tf90 - 10u)*1e6
else
  let t_fast = 1990
end
if ibs >= 0.5 and ibs <= 2
  let ls = 0.9*is_end
  meas tran ts90 when islow=ls cross=last
  let t_slow = (ts90 - 1m)*1e6
else
  let t_slow = 1000
end

* take the worse ramp; a current at 90 % before its ramp ends counts as 0 us
let t_worst = 0
if t_fast > t_worst
  let t_worst = t_fast
end
if t_slow > t_worst
  let t_worst = t_slow
end
echo "t_fast_from_ramp_end_us = $&t_fast"
echo "t_slow_from_ramp_end_us = $&t_slow"
echo "t_us = $&t_worst"
.endc
.end
