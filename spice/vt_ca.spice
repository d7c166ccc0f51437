* vt_ca: charge amplifier of the Viotick chain (sense electrode -> CAO).
*
* CAO - VCM = -Q/CF: the sensed charge over CF = 200 fF, +90 deg from the motional current at f0
* (1/(w0 CF) = 24.3 MOhm). CF is shunted by a tracking MOS pseudo-resistor of 2.4 to 50 GOhm
* (pole f0/100 down to ~16 Hz) that holds the input node INN at DC (DR6).
* TEST = 0: SENSE -> INN through a transmission gate; CT (200 fF, matched to CF) has its free
*           plate CTP on VCM.
* TEST = 1: SENSE is parked on VCM, INN is cut from SENSE, CTP is driven from TONE (a tone centred
*           on VCM): CAO - VCM = -(CT/CF)(TONE - VCM), gain 1.00 (DR7).
* Ports: VDD VSS SENSE TONE TEST VCM CAO IB (IB: gate = drain of a PMOS diode to VDD; the bias
*        block sinks ~1 uA out of it).
* Currents: 1 uA diode + 2 uA tail + 4 uA second stage + ~0.1 uA pseudo-resistor bias by ratio;
*        6.1 uA measured at tt (budget 8 uA); the TEST logic draws leakage only.
* Supply rejection: the TEST drivers and the switches' wells run from a quiet local rail VQ (VDD
*        through an RC), and the OTA's current-source gates from a filtered line PG (see below).
* Split into vt_ca_ota (amplifier) and vt_ca_net (feedback, switches, pseudo-resistor) so that
* benches/stab_ca.spice can break the loop between them; vt_ca is exactly these two instances.

.subckt vt_ca VDD VSS SENSE TONE TEST VCM CAO IB
XA VDD VSS VCM INN CAO IB vt_ca_ota
XN VDD VSS SENSE TONE TEST VCM INN CAO IB vt_ca_net
.ends vt_ca

* ---------------------------------------------------------------------------------------------
* Two-stage Miller OTA: PMOS lvt input pair, NMOS mirror load, NMOS common-source second stage,
* PMOS current-source load. OUT = -A (INN - INP).
.subckt vt_ca_ota VDD VSS INP INN OUT IB
XMB   IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias diode, 1 uA in; L = 2 for mirror accuracy; lvt keeps IB at 0.6 V or more at ss_cold
XCB   IB   VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ~0.2 pF from the bias line to VDD: VDD ripple moves the PMOS gates with their sources
XMT   TAIL PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 2 uA (2x the diode); weak inversion keeps its vds_sat near 0.1 V at ss_cold, 1.62 V
XM1A  D1A  INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B  D1B  INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair, 1 uA each, W/L = 32: weak inversion, gm ~27 uS each; INN on the mirror's diode
* side (inverting). Body on the common source TAIL, the pair in its own n-well: no body effect,
* so |Vgs| is ~60 mV lower than with the well on VDD, which keeps the tail in saturation with
* VCM = 0.76 V at VDD = 1.62 V, -40 C (DR3), and VDD ripple stays off the back gates.
XM3A  D1A  D1A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3B  D1B  D1A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, 1 uA each; L = 1 for matching and gain, small W keeps the mirror pole > 100 MHz
XM5   OUT  D1B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage: 4x the load's W/L for 4 uA at the load's current density (no systematic
* offset); gm ~120 uS against the differentiator's 39.8 kOhm + 3 pF load
XM6   OUT  PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second-stage current source, 4 uA (4x the diode); CAO reaches VDD - 0.15 V
XCC   D1B  OUT  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRPG  IB   PG   VSS  sky130_fd_pr__res_high_po w=0.35 l=1000
XCPG  PG   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* the tail's and second stage's gate line PG: IB through ~0.9 MOhm, 1 pF to VDD (corner 170 kHz).
* The IB pin tracks VDD only as well as its wire and sink capacitance to VSS allow against the
* diode's gm (11 % at 10 MHz for 45 fF); filtered, PG holds Vsg through the supply's 5 ns edges
* (CAO's supply transfer at 10 MHz from 52 to 13 mV/V)
* Miller capacitor ~0.14 pF: GBW 14 to 22 MHz over corners (>= 8 MHz); the feedback loop
* (beta = CF/(CF + CT + sense + wire) ~ 0.2) crosses at 2.7 to 3.9 MHz with PM > 80 deg, and its
* gain at f0 is ~40 dB: lag at f0 ~ 0.6 deg
.ends vt_ca_ota

* ---------------------------------------------------------------------------------------------
* Feedback network, test switches and their drivers, pseudo-resistor.
.subckt vt_ca_net VDD VSS SENSE TONE TEST VCM INN CAO IB
XCF   CAO  INN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CF = 200 fF, one unit: the transimpedance 1/(w0 CF) = 24.3 MOhm at f0
XCT   CTP  INN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CT = 200 fF, the same unit as CF (TEST gain CT/CF = 1.00); the bottom plate on CTP so
* both capacitors' parasitic plate capacitance hangs on driven nodes, not on INN's ratio
XPR   VDD  VSS  IB   VCM  INN  CAO  vt_ca_pr
* tracking pseudo-resistor across CF
* ---- quiet rail VQ for the TEST drivers and the switches' wells: VDD through ~0.9 MOhm and
* ~10 pF to VSS (corner ~17 kHz).  A gate or well at VDD couples the supply's ripple into INN:
* 2 fF of an on NMOS switch's gate at VDD is 1 % of CF, 10 mV at CAO per volt on VDD.  Only
* leakage flows from VQ, and a TEST edge draws a few fF's charge.
XRQ   VDD  VQ   VSS  sky130_fd_pr__res_high_po w=0.35 l=1000
XCQ1  VSS  VQ   VSS  VSS  sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCQ2  VSS  VQ   VSS  VSS  sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCQ3  VSS  VQ   VSS  VSS  sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* three 20 x 20 um NMOS gates, ~3.4 pF each in inversion
* ---- TEST drivers on VQ: TB = not TEST, TI = TEST buffered (the pin drives one small gate)
XI1N  TB   TEST VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P  TB   TEST VQ   VQ   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N  TI   TB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P  TI   TB   VQ   VQ   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum inverters: they drive a few fF of switch gates; 2:1 P:N for a mid-rail trip point
* ---- S1: SENSE -> INN, on when TEST = 0
XS1N  SENSE TB  INN  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P  SENSE TI  INN  VQ   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ~10 kOhm at VCM: its pole with the 0.35 pF electrode is > 40 MHz, clear of the loop's
* crossover; equal junctions to VSS and VDD at INN ~ VDD/2 cancel their gmin currents (DR6)
* ---- S3: SENSE -> VCM, on when TEST = 1 (parks the electrode, DR7)
XS3N  SENSE TI  VCM  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P  SENSE TB  VCM  VQ   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum: only holds DC; its ~30 kOhm is far below 1/(w0 0.35 pF) = 14 MOhm
* ---- S2: CTP -> VCM, on when TEST = 0
XS2N  CTP  TB   VCM  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P  CTP  TI   VCM  VQ   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CT then loads INN like a grounded cap; ~10 kOhm keeps its pole with CT above 50 MHz
* ---- S4: CTP -> TONE, on when TEST = 1
XS4N  CTP  TI   TONE VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P  CTP  TB   TONE VQ   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ~10 kOhm in series with CT: 0.02 deg and 1e-5 of gain at f0 (1/(w0 CT) = 24 MOhm)
.ends vt_ca_net

* ---------------------------------------------------------------------------------------------
* Tracking pseudo-resistor INN -- CAO (DR6).
* MA (INN -> X) and MB (CAO -> X) are back-to-back PMOS in weak inversion, each in its own well
* tied to its outer terminal, each gate held a fixed Vb below its outer terminal: GA = VCM - Vb
* (INN sits at VCM), GB = CAO - Vb, moving with CAO. Vb is the |Vgs| of a replica diode at
* IREF, so each device's saturation current is IS = IREF x (its W/L)/(replica's W/L), ~14 pA.
* Whichever way CAO swings, the device whose outer terminal is the higher one carries IS
* (saturated, Vgs fixed) and the other is driven harder; so R = 2 Ut/IS at zero and V/IS at V:
* ~3 GOhm at 0 rising to ~40 GOhm at +-0.55 V, the same both ways.
* GA comes from a copy of VCM that draws no current from it: follower MFA (gate on VCM) and
* diode MDA at the same current density give QA = VCM, then the replica MRA gives GA = QA - Vb.
* GB comes from the replica MRB hung from CAO itself (the OTA's output supplies IREF).
.subckt vt_ca_pr VDD VSS IB VCM INN CAO
XMPU  NBD  IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IU ~ 45 nA from the 1 uA diode (W/L 1/20 against 1): feeds the NMOS reference
XMND  NBD  NBD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS reference diode: 8 units of 1 x 4 um
XMSA1 GA   NBD  SA1  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA2 SA1  NBD  SA2  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA3 SA2  NBD  SA3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA4 SA3  NBD  SA4  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA5 SA4  NBD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1 GB   NBD  SB1  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 SB1  NBD  SB2  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 SB2  NBD  SB3  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB4 SB3  NBD  SB4  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB5 SB4  NBD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IREF sinks: five units in series against eight in parallel, IREF = IU/40 by unit count
* (the stack gives ~IU/35, ~1.3 nA); separate instances for GA and GB
XMPP  PA   IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IU into the VCM copy: MFA takes IU - IREF (~34 IREF), MDA and MRA take IREF
XMFA  VSS  VCM  PA   PA   sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=33 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower: 33 units against one of MDA: equal current density at the measured IU/IREF of ~35;
* L = 8 so that its larger Vds (DIBL) moves its |Vgs| by < 2 mV
XMDA  QA   QA   PA   PA   sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode: gives back the follower's |Vgs|, so QA = VCM, now with IREF of drive
XMRA  GA   GA   QA   QA   sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB  GB   GB   CAO  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replicas at IREF: Vb = |Vgs|; 28 units of the pseudo-resistor's own 1 x 20 um device against
* its 4 in series: IS = IREF/112 (~10 pA) by unit count, the same at every corner
XMA1  XA1  GA   INN  INN  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2  XA2  GA   XA1  INN  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3  XA3  GA   XA2  INN  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4  X    GA   XA3  INN  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  XB1  GB   CAO  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  XB2  GB   XB1  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3  XB3  GB   XB2  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4  X    GB   XB3  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pseudo-resistor halves, each four 1 x 20 um lvt PMOS in series (W/L 1/80): so weak that Vb stays
* >= 0.09 V at ff_hot, keeping the replica diode's Vds above 3 Ut (saturated like the halves);
* long for low DIBL. Wells on INN and CAO: no junction on INN has a bias across it (no gmin
* or leakage current into the input node)
.ends vt_ca_pr
