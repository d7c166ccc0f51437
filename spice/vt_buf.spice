* Viotick actuation buffer
.subckt vt_buf VDD VSS DG ACT IB
* class A with matched edges: MS sources I = 2.8 uA (rising slew I/C); ML limits M1 to 2 I (falling
* slew (2I - I)/C); 10-90 % = 0.8 x 0.81 V x 0.37 pF / 2.8 uA = 86 ns at 1.98 V
XMB  IB  IB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB  IB  VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MS: 2.8 uA source, L = 2 for ratio accuracy; weak inversion keeps vds_sat ~0.1 V
XMS  ACT IB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.8 l=2 ad=1.97 as=1.97 pd=14.18 ps=14.18
* M1: follower, W/L 4/0.5 lvt, weak inversion at 2.8 uA; ~15 fF on DG
XM1  ND  DG  ACT ACT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ML: limits M1's drain current to about 2 I; in triode (ND ~0.1 V) while ACT rests
XML  ND  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* NB held by 0.2 pF to VSS: ND's jump on a falling edge must not kick ML's gate through its Cgd
XCN  NB  VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* NMOS line: 0.25 uA PMOS copy into a 0.5/2 diode
XMBN NB  IB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMND NB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends vt_buf
