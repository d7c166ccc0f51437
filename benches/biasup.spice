* biasup: vt_bias start-up from a supply ramp (bias_startup row).
* Two copies of vt_bias, each on its own supply: one ramped 0 -> VDD in 10 us, the other in 1 ms.
* Each sinks its four outputs from PMOS diodes like the blocks' IB inputs, through 20 kOhm of
* supply wiring.  Figure: the time from the end of the ramp until the CA's bias current is at 90 %
* of its final value (taken 1 ms after the ramp ends); the worse of the two ramps.
* Fixed step: 20 ns at most for the fast ramp, reltol from the configuration.
VFAST vf 0 PWL(0 0 10u {vdd})
VSLOW vs 0 PWL(0 0 1m {vdd})
XBF vf 0 cf df lf bf vcmf vt_bias
XBS vs 0 cs ds ls bs vcms vt_bias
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
tran 20n 2m 0 20n
let ifast = i(VMF)
let islow = i(VMS)
meas tran if_end find ifast at=1.99m
meas tran is_end find islow at=1.99m
let lf = 0.9*if_end
let ls = 0.9*is_end
meas tran tf90 when ifast=lf cross=last
meas tran ts90 when islow=ls cross=last
* a current already at 90 % when the ramp ends counts as 0 us (it follows the ramp)
let t_fast = (tf90 - 10u)*1e6
let t_slow = (ts90 - 1m)*1e6
let t_worst = 0
if t_fast > t_worst
  let t_worst = t_fast
end
if t_slow > t_worst
  let t_worst = t_slow
end
let ibf = if_end*1e6
echo "ib_final_ua = $&ibf"
echo "t_fast_from_ramp_end_us = $&t_fast"
echo "t_slow_from_ramp_end_us = $&t_slow"
echo "t_us = $&t_worst"
.endc
.end
