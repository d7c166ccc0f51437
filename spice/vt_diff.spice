* Viotick differentiator
.subckt vt_diff VDD VSS CAO VCM DO IB RSTB
XA VDD VSS INP INN DO IB vt_diff_ota
XN CAO VCM INP INN DO VSS RSTB vt_diff_net
.ends vt_diff

* ---------------------------------------------------------------------------------------------
.subckt vt_diff_ota VDD VSS INP INN OUT IB
* bias: IB is the diode; vt_bias sinks 1 uA (0.7 to 1.5 uA over corners) out of it
XMB   IB   IB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* L = 2 for mirror accuracy and output resistance; lvt keeps the IB pin at 0.6 V or more at ss_cold
XCB   IB   VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 0.2 pF from the bias line to VDD: keeps VDD ripple from modulating the mirrors
XMT   TAIL PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* tail 2 uA (2x the diode); weak inversion keeps its vds_sat near 0.1 V at ss_cold, 1.62 V
XM1A  D1A  INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XM1B  D1B  INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* input pair, 1 uA each (INN on the mirror's diode side: inverting), W/L = 32: weak inversion, gm about 27 uS; lvt keeps the tail saturated with VCM at VA/2.
* Bodies on TAIL (the pair's own well, tied to its common source): a well on VDD couples the supply
* into INP through the gate-to-body capacitance (1.3 % of VDD's 1 MHz ripple on INP, 23 times that
* at DO through the noise gain); on TAIL the well follows the input common mode.
XM3A  D1A  D1A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM3B  D1B  D1A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* mirror load, 1 uA; short L keeps the node D1B light so the second pole sits near 10 MHz
XM5   OUT  D1B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* second stage: 3x the load's W/L for 3 uA at the load's current density (no systematic offset)
XM6   OUT  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* second-stage source, 3 uA (3x the diode); DO reaches VDD - 0.2 V
XCC   D1B  OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Miller capacitor 0.1 pF: GBW = gm1/(2 pi Cc) about 40 MHz (>= 30 MHz target)
XRPG  IB   PG   VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCPG  PG   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* the tail's and second stage's gate line PG: IB through ~0.9 MOhm, 1 pF to VDD (corner 170 kHz).
* The IB pin's own tracking of VDD is limited by its wire and sink capacitance to VSS against the
* diode's gm (11 % at 10 MHz for 45 fF); filtered, the lines hold Vsg through the supply's edges
.ends vt_diff_ota

* ---------------------------------------------------------------------------------------------
.subckt vt_diff_net CAO VCM INP INN DO VSS RSTB
* all resistors res_high_po w = 0.35 um: about 1 kOhm per um of length, body on VSS
XR1   CAO  NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=62
* R1 = 62 kOhm: R1 C1 pole near 26 f0 (0.85 MHz), lag at f0 theta = 2.2 deg, cancelled below;
* at 40 f0 (39.8 kOhm) the loop's margin was 41 deg, at 26 f0 it is 56 deg (stab_diff)
XC1   NR1  INN sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* C1 = 3.0 pF; G = w0 R2 C1 (1 - a) = 0.82 at f0, tt
XR2A  DO   N2A VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2B  N2A  N2B VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2C  N2B  N2C VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2D  N2C  N2D VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2E  N2D  N2E VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2F  N2E  N2F VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2G  N2F  N2G VSS sky130_fd_pr__res_high_po w=0.35 l=175
XR2H  N2G  INN VSS sky130_fd_pr__res_high_po w=0.35 l=175
* R2 = 1.40 MOhm as 8 segments of 175 kOhm (DR11: the kit lumps each segment's substrate
* capacitance at its ends; 8 segments spread it along R2)
* lag-cancelling fraction a = CA/(CA + CB + C_in) of CAO - VCM onto INP, a capacitive divider:
* a resistive divider would draw (CAO - VCM)/R from VCM, about 100 nA for 4.8 MOhm, and VCM's
* 250 kOhm at f0 would turn that into a 90-degree error fed back through the charge amplifier.
* This one draws 1.6 nA at 0.51 V of CAO swing; MIM ratios track over process and temperature.
XCA   CAO  INP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* CA about 32 fF, the smallest unit that keeps the ratio's edge error near 1 %
XCB   INP  VCM sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
* CB about 0.55 pF: with the input pair's gate (~20 fF) a ~ 1/19, which cancels the whole chain's
* lag at f0 at tt, not only this block's (loopgain; the phase spread is then centred, R3-8)
XMPA  INP  INP NPA VCM sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB  VCM  VCM NPA VCM sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pseudo-resistor holds INP's DC at VCM: two back-to-back diode PMOS, > 10 GOhm near zero bias,
* so the fraction's corner (below 10 mHz) adds no phase; the well sits on VCM, so the junction
* at INP has no bias across it and leaks nothing onto the node
* power-on reset: INP and NPA shorted to VCM while RSTB is low, in the pseudo-resistor's well, so
* INP gains no new junction with a bias across it. Regular Vt, L = 0.5: no low-threshold or
* minimum-length switch on a high-impedance node (R5-7); at ss_cold, 1.62 V, its ~100 MOhm in weak
* inversion still settles CB's 0.55 pF within ~0.1 ms of the reset's millisecond
XSPA  INP  RSTB NPA VCM sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPB  NPA  RSTB VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vt_diff_net
