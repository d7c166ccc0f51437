* Viotick limiter
.subckt vt_lim VDD VA VSS DO VCM LO CLK IB RSTB
* ---- bias on VA: IB diode (lvt keeps the IB pin >= 0.6 V at ss_cold); 0.2 pF to VA holds the
* tails' Vsg through the rail's ripple
XMB   IB   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB   IB   VA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- input coupling: CC ~0.5 pF is DO's whole load (the plan's budget: <= 0.5 pF); CY matches it
XCC   DO   X   sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCY   VCM  Y   sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* pseudo-resistors: diode PMOS back to back, well on the middle node; tens of GOhm near 0 V.
* L = 4, not 20: their gate capacitance bridges X to VCM (80 uV p-p of DO onto VCM at L = 4)
XPX1  X    X   NPX NPX sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPX2  VCM  VCM NPX NPX sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY1  Y    Y   NPY NPY sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY2  VCM  VCM NPY NPY sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 1: 1 uA tail; pair 4/1 in weak inversion (gm ~14 uS); well on its common source S1,
* since X and Y are held only by pseudo-resistors
XT1   S1   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1X  A1X  X   S1  S1  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1Y  A1Y  Y   S1  S1  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load: diode 2/1 with a cross-coupled 1/1, ratio 0.5, gain ~2; in weak inversion a few mV of
* mismatch lifts the ratio, and at 0.65 with 0.2 um2 devices stages latched at ss_cold
XD1X  A1X  A1X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1Y  A1Y  A1Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1X  A1X  A1Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1Y  A1Y  A1X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stages 2 to 4: 0.5 uA tails; pair 2/0.5; load 1.3/1 with 0.65/1, ratio 0.5. Each is
* AC-coupled from the stage before, so a stage's offset reaches only the next stage
XT2   S2   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2X  A2X  B1X S2  S2  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2Y  A2Y  B1Y S2  S2  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2X  A2X  A2X VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD2Y  A2Y  A2Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XK2X  A2X  A2Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XK2Y  A2Y  A2X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XT3   S3   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3X  A3X  B2X S3  S3  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3Y  A3Y  B2Y S3  S3  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3X  A3X  A3X VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD3Y  A3Y  A3Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XK3X  A3X  A3Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XK3Y  A3Y  A3X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XT4   S4   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4X  A4X  B3X S4  S4  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4Y  A4Y  B3Y S4  S4  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4X  A4X  A4X VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XD4Y  A4Y  A4Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
XK4X  A4X  A4Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XK4Y  A4Y  A4X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
* ---- interstage coupling: AkX, AkY -> 0.1 pF MIM -> BkX, BkY (k = 1 to 3); each B node is held
* at VBL by a pseudo-resistor (two small diode PMOS back to back, well on their middle node;
* tens of GOhm near 0 V: the coupling's corner ~10 Hz adds ~0.05 deg of lead at f0).  0.1 pF
* against ~15 fF on a B node passes 0.87 of the signal.  VBL is VCM through one more
* pseudo-resistor, held by 1 pF to VSS, so the stages' large swings kick this local node, not VCM.
XCL1X A1X  B1X sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCL1Y A1Y  B1Y sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCL2X A2X  B2X sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCL2Y A2Y  B2Y sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCL3X A3X  B3X sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCL3Y A3Y  B3Y sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* each pseudo-resistor device 0.42/1, the smallest: ~4 fF on a B node against CL's 0.1 pF
XQ1XA B1X  B1X Q1X Q1X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1XB VBL  VBL Q1X Q1X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1YA B1Y  B1Y Q1Y Q1Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1YB VBL  VBL Q1Y Q1Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2XA B2X  B2X Q2X Q2X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2XB VBL  VBL Q2X Q2X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2YA B2Y  B2Y Q2Y Q2Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2YB VBL  VBL Q2Y Q2Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3XA B3X  B3X Q3X Q3X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3XB VBL  VBL Q3X Q3X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3YA B3Y  B3Y Q3Y Q3Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3YB VBL  VBL Q3Y Q3Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQVA  VCM  VCM QV  QV  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQVB  VBL  VBL QV  QV  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBL  VBL  VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF: the six B-node pseudo-resistors' kicks (a few fF each, in opposite pairs) move VBL by < 1 mV
* ---- stage 5: differential to single-ended, 2 uA tail; mirror diode D5 on the A4Y side, output O5
* on the A4X side (O5 falls when DO rises; the output inverter restores the sign).  R5 (600 kOhm)
* from O5 to D5: O5 swings +-(I/2) R5 = +-0.6 V about the mirror's balance level, symmetric, and
* the stage's gain is ~3 with R5/2 C near 10 MHz (a bare mirror output: gain 16, 1.4 deg at f0)
* tail 2 uA (2x the diode): the single-ended stage drives CC5 and R5, ~10x the interstage nodes;
* pair 2/0.5 as in stages 2 to 4; mirror 1/1 at 1 uA each, L = 1 for ratio accuracy at the balance
XT5   S5   IB  VA VA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5X  O5   A4X S5  VA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5Y  D5   A4Y S5  VA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5Y  D5   D5  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5X  O5   D5  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5   O5   D5  VSS sky130_fd_pr__res_high_po w=0.35 l=590
* R5 ~0.6 MOhm (590 um of res_high_po at w = 0.35 um): the +-0.6 V swing above
* ---- output: O5 -> CC5 (0.13 pF, ~4x the inverters' input) -> I5.  LO's rest level is fed back to
* I5 through two pseudo-resistors with a quiet node VMF (0.5 pF to VSS) between them: neither bridges
* the inverter, so their gate capacitance is not Miller-multiplied onto I5.  At rest LO = VMF = I5:
* the inverter sits at its trip point.  In operation VMF holds LO's mean, ~VDD/2.
XCC5  O5   I5  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XPF1  LO   LO  NPF NPF sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPF2  VMF  VMF NPF NPF sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVM  VMF  VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XPG1  VMF  VMF NPG NPG sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2  I5   I5  NPG NPG sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LO inverter: lvt PMOS 1.2/1 sources vt_degain's ~1.5 uA with ~20 mV drop; NMOS 0.42/1 only
* discharges a divider to VSS; the ratio puts the trip point near VDD/2, where VMF sits
XNLO  LO   I5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPLO  LO   I5  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
* ---- CLK: a glitch filter off the loop, on VK. Noise at DO (noise bench) can toggle the limiter
* more than once at a crossing; those bursts last under a microsecond, so an RC of ~1 us into a
* Schmitt trigger passes each edge once, ~1 us late, which the counter does not see
* CKA: its own inverter from I5, same sign as LO
XNCK  CKA  I5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPCK  CKA  I5  VK  VK  sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
* RF ~2 MOhm, CF ~0.5 pF: tau ~1 us, 3 % of a period; VK gives ~1 pC an edge
XRF   CKA  CKF VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XCF   CKF  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Schmitt trigger: thresholds 0.60 and 0.28 of VK at tt (0.62 and 0.26 at ss_cold, 0.60 and
* 0.29 at ff_hot), so the rising and falling delays (0.9 and 1.3 tau) keep the duty within 1.5 %;
* L = 4 holds the through current of the slow input at 2 to 4 uA, where L = 0.5 took 19 uA and
* pulled VK down 0.35 V
XSN1  SNX  CKF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2  CKS  CKF SNX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3  VK   CKS SNX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1  SPX  CKF VK  VK  sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2  CKS  CKF SPX VK  sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3  VSS  CKS SPX VK  sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
* output inverter into the counter's ~20 fF
XNCO  CLK  CKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPCO  CLK  CKS VK  VK  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* CLK's local rail VK: VDD through ~200 kOhm into ~20 pF (4 us), so its trip point stays off the
* supply's ripple; at tt VK sits ~40 mV below VDD and dips ~90 mV at each of CLK's edges
XRK   VDD  VK   VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCK   VSS  VK   VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- power-on reset: while RSTB is low, each pseudo-resistor is shorted through its own middle
* node, so X, Y, the B nodes and VBL sit at VCM. nfet_01v8 0.42/0.5 on RSTL, each in its own p-well
* on the middle node, the p-well in a deep n-well also on the middle node: no junction with a bias
* across it, no body effect. At ss_cold they settle every node within 30 us of the ramp; pfet_01v8
* 0.42/0.5 on RSTB, at Vsg = VCM ~ |Vth|, left VBL 135 mV and a B node 0.6 V off at the release.
* Off at Vgs = -VCM once released (0.3 pA a pair at ff_hot with 0.3 V across)
XSX1  X    RSTL NPX NPX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSX2  VCM  RSTL NPX NPX sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY1  Y    RSTL NPY NPY sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSY2  VCM  RSTL NPY NPY sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1XA B1X  RSTL Q1X Q1X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1XB VBL  RSTL Q1X Q1X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1YA B1Y  RSTL Q1Y Q1Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1YB VBL  RSTL Q1Y Q1Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2XA B2X  RSTL Q2X Q2X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2XB VBL  RSTL Q2X Q2X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2YA B2Y  RSTL Q2Y Q2Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2YB VBL  RSTL Q2Y Q2Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3XA B3X  RSTL Q3X Q3X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3XB VBL  RSTL Q3X Q3X sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3YA B3Y  RSTL Q3Y Q3Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3YB VBL  RSTL Q3Y Q3Y sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVA  VCM  RSTL QV  QV  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVB  VBL  RSTL QV  QV  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- output stage's release, RSTD: RSTB delayed by 34 to 102 us (ff_hot to ss_cold), so the
* inverter is reset to its trip with O5 already at its post-release level: the chain's own release
* moves O5 by up to ~0.1 V within ~2 us, then O5 settles with tau ~40 us (ss_cold)
* RSTL: RSTB inverted, on VA like RSTB
XRN   RSTL RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP   RSTL RSTB VA  VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* XDC: a copy of the IB diode at W/L 1/40 of its 1/1 (~25 nA), as the lvt diode for tracking
XDC1  DC1  IB  VA  VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDC2  RD   IB  DC1 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
* CD ~2 pF: RD reaches the inverter's trip (~VA/2) 56 us after RSTB at tt, past O5's settling
XCD   RD   VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* XDD empties CD within ~0.2 us at each reset, so the delay restarts every time
XDD   RD   RSTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first inverter: L = 2 keeps the crowbar small while RD rises slowly
XDN   RDB  RD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP   RDB  RD   VA  VA  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* snap: once RDB falls, RD goes to VA, one clean edge and no idle current; weak, XDD wins
XDS   RD   RDB  VA  VA  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter drives the eight switch gates of VMF, RL and RT (~15 fF)
XEN   RSTD RDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP   RSTD RDB  VA  VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* soft release of I5 from VMF, RSTS: held low until RDB falls, then ~6 nA ramps it over CR at
* ~0.9 mV/us, so I5's switches open over some hundred us. While they pass a few hundred MOhm, I5
* settles on VMF, which holds the trip from the reset, and not on O5's value at one instant: with
* the loop running (a brown-out) a hard release caught I5 up to half of O5's swing off the trip
XES   RSTS RDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XEP: eight 0.5 x 10 um lvt in series on IB, W/L 1/160 of the diode's
XEP1  EP1  IB   VA  VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP2  EP2  IB   EP1 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP3  EP3  IB   EP2 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP4  EP4  IB   EP3 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP5  EP5  IB   EP4 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP6  EP6  IB   EP5 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP7  EP7  IB   EP6 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
XEP8  RSTS IB   EP7 VA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
* CR: two 20 x 20 um NMOS gates, ~7 pF above their threshold, where the switches turn off
XCR   VSS  RSTS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output stage: I5 tied to VMF, and VMF to LO through RL, so the inverter rests at its own trip
* point (input on output); pairs around their own middle node, as above, so no new junction on I5
* or VMF carries a bias and their gates on RSTS and RSTD stay 0.4 V or more above both nodes once
* released. pfet_01v8 0.42/0.5: ~7 MOhm at the trip at ss_cold
XSI1  I5   RSTS QI  QI  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSI2  VMF  RSTS QI  QI  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSM1  VMF  RSTD QM  QM  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSM2  RL   RSTD QM  QM  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- RL: LO in reset, VCM once released, as VMF's far side (within ~0.15 V of VMF: on VSS, the
* pair's junctions, at 1 V, pulled VMF off the trip by 0.3 to 0.8 V at rest). LO reaches RL through a
* T whose middle RT is parked on VSS once released: LO's leak ends in VSS, and only XSLB's, from RT
* at 0 V, reaches VCM (pA). No level shift to VDD is needed
* XSLA: nfet_01v8 on RDB (high until RSTD's release), in its own p-well on RT, the deep n-well on
* VDD: no body effect, so it passes the trip at ss_cold (a pfet_01v8 with its well on VDD left I5
* 0.78 V off LO); 4/0.5 holds I5 at the trip through the hold. Off at Vgs = 0 with LO at VDD it
* passes 20 pA into RT, that is into VSS
XSLA  LO   RDB  RT  RT  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XSLB in RL's well, as the pairs: no biased junction on RL
XSLB  RT   RSTD RL  RL  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR   RT   RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XSL2 parks RL on VCM; it turns on at RSTD ~ VCM + Vth, after the pairs and the T are off
XSL2  RL   RSTD VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vt_lim
