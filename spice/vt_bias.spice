* Viotick bias
.subckt vt_bias VDD VSS IBCA IBDIF IBLIM IBBUF IBPOR VCM
* ---- beta-multiplier core: M1 diode, M2 = 4 x M1 with RB in its source; PMOS 1:1 mirror on top
* M1: W/L 4/2, moderate inversion at 1 uA; long L for matching and output resistance
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M2: K = 4 (four units of M1, separate instances for their own mismatch draws)
XM2A PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2B PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2C PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2D PB NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RB: sets the current, I ~ n Ut ln4 / RB in weak inversion; w = 1 um for matching
XRB NS VSS VSS sky130_fd_pr__res_high_po w=1 l=150
* PMOS mirror: M4 diode carries M2's current, M3 feeds M1; L = 4 um for output resistance
XM3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* line decoupling: PB to VDD (PMOS gate cap, 2 x 10 x 10 um, ~1.6 pF), NB to VSS (NMOS, ~1.6 pF)
XCP1 VDD PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN1 VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- start-up: MS1 (weak, long PMOS) pulls ST up while the core is off; MS3 then pulls PB down;
* once NB rises MS2 holds ST low and MS3 is off.  MS1 is two 1 x 20 um PMOS in series (W/L 1/40,
* ~10 nA in operation; the 0.42 um-wide long bin fails the model's checks at ss) against a 4/1 MS2
XMS1A ST1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B ST VSS ST1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 ST NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 PB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- outputs: 1:1 copies of M1, each sinking ~1 uA from a block's IB pin
XMO1 IBCA NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 IBDIF NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 IBLIM NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 IBBUF NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IBPOR: W/L 1/8 against M1's 4/2, ~75 nA; the power-on reset releases only while it flows
XMO5 IBPOR NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- VCM: VA/2, the centre of the CA's output window; 2 MOhm in all; Thevenin 0.5 MOhm
XRV1 VDD VD1 VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XRV2 VD1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1076
* first pole: 0.5 MOhm with ~60 pF of NMOS gate (18 x 20 x 20 um): ~5 kHz; a capacitor, so one
* draw. 20 pF a pole left VCM 2.8 mV/V of VDD at 0.1 MHz, where the rail passes half of it
* (psrr); the charge amplifier returned that to DO as 14 mV/V
XCV1 VSS VD1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* second pole: 1 MOhm with ~60 pF: ~2.7 kHz; this capacitor also sets VCM's impedance at f0 (~80 kOhm)
XRV3 VD1 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1077
XCV2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends vt_bias
