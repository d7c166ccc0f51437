* vt_buf: Viotick's actuation buffer, a PMOS lvt source follower DG -> ACT.
*
* M1 sits in its own well with body on its source (ACT): no body effect, gain ~0.97.
* Class A with matched edges: the source MS gives I = 2.8 uA (2.8x the IB diode), which sets the
* rising slew I/C; M1's drain current is limited by ML to 2 I, so the falling slew is (2I - I)/C,
* the same.  Both edges slew-limited at the same rate, their centres match by ratio.
* 10-90 % = 0.8 x 0.81 V x 0.37 pF / 2.8 uA = 86 ns at 1.98 V (<= 0.1 us).
* ML's gate line: a 0.25 uA PMOS copy into an NMOS diode; ML = 12 x that diode's width, trimmed
* in lim_tran so that the falling 10-90 % time equals the rising one at tt (the narrow lvt copy
* runs above its nominal ratio).
* Mean current: 1 (IB diode) + 2.8 + 0.25 = 4 uA, plus vt_degain's ~0.7 uA: 3.7 uA measured at tt.
* ACT rests at DG + Vsg (lvt: ~0.5 V): its top, 0.43 VDD + Vsg, stays 0.15 V under VDD at ss_cold.
* Ports: VDD VSS DG ACT IB
.subckt vt_buf VDD VSS DG ACT IB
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
