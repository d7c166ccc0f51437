* Viotick charge amplifier
.subckt vt_ca VDD VSS SENSE TONE TEST VCM CAO IB RST
XA VDD VSS VCM INN CAO IB RSB vt_ca_ota
XN VDD VSS SENSE TONE TEST VCM INN CAO IB RST RSB vt_ca_net
.ends vt_ca

* ---------------------------------------------------------------------------------------------
* Two-stage Miller OTA: PMOS lvt input pair, NMOS mirror load, NMOS common-source second stage,
* PMOS current-source load. OUT = -A (INN - INP).
.subckt vt_ca_ota VDD VSS INP INN OUT IB RSB
XMB   IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias diode, 1 uA in; L = 2 for mirror accuracy; lvt keeps IB at 0.6 V or more at ss_cold
XCB   IB   VDD  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ~0.2 pF from the bias line to VDD: VDD ripple moves the PMOS gates with their sources
XMT   TAIL PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
* tail ~2 uA; weak inversion keeps its vds_sat near 0.1 V at ss_cold, 1.62 V; L = 6 for a low
* gds, since its Vds is only ~0.25 V there and L = 2 passed VA's ripple into TAIL; W = 15, not
* 6, for the long device's higher Vth
XM1A  D1A  INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B  D1B  INP  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair, 1 uA each, W/L = 32, weak inversion, gm ~27 uS; well on TAIL: no body effect,
* which keeps the tail saturated with VCM at VA/2 at ss_cold (DR3, R3-9)
XM3A  D1A  D1A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3B  D1B  D1A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, 1 uA each; L = 1 for matching and gain, small W keeps the mirror pole > 100 MHz
XM5   OUT  D1B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second stage: 4x the load's W/L for 4 uA at the load's current density (no systematic
* offset); gm ~120 uS against the differentiator's 39.8 kOhm + 3 pF load
XM6   OUT  PG   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second-stage current source, 4 uA (4x the diode); CAO reaches VDD - 0.15 V
XCC   D1B  OUT  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Miller capacitor ~0.14 pF: GBW 14 to 22 MHz; the feedback loop (beta ~0.2) crosses at 3 to
* 6 MHz with PM > 75 deg, 40 dB at f0: ~0.6 deg of lag
XPRA  PM   PM   IB   PM   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRB  PM   PM   PG   PM   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PG from IB through a pseudo-resistor: two diodes back to back, regular Vt, >= 1 GOhm at
* every corner, so the sink's ripple on IB stays off the sources' gates even at 0.1 MHz; well on
* the middle node PM, so no junction of PG faces the rail
XPRS  PG   RSB  IB   PM   sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shorts the pseudo-resistor while RST is high, so PG starts at IB; off at Vgs ~ +0.6 V after
XCPG  PG   VDD  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* PG: ~1.9 pF to the rail, so the sources' Vsg holds through the supply's edges; what PG's
* wiring couples to anything else, about 1 % of it, sets the rest
.ends vt_ca_ota

* ---------------------------------------------------------------------------------------------
* Feedback network, test switches and their drivers, pseudo-resistor.
.subckt vt_ca_net VDD VSS SENSE TONE TEST VCM INN CAO IB RST RSB
XCF1  INN  CAO  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF2  INN  CAO  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF3  INN  CAO  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF4  INN  CAO  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* CF: four 5 x 5 um units, 200 fF; 1/(w0 CF) = 24.3 MOhm at f0
XCT1  INN  CTP  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT2  INN  CTP  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT3  INN  CTP  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT4  INN  CTP  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* CT: four units like CF's (TEST gain CT/CF = 1.00), drawn in one common-centroid array; bottom
* plates on CAO and CTP, so their parasitics hang on driven nodes
XPR   VDD  VSS  IB   VCM  INN  CAO  vt_ca_pr
* tracking pseudo-resistor across CF
* ---- quiet rail VQ for the TEST drivers and the switches' wells: the rail through ~0.9 MOhm into
* ~10 pF (17 kHz); 2 fF of switch gate on the supply would put 1 % of its ripple on CF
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
* ---- switches: regular Vt, L = 0.5 (R5-7, R5-8). S1 and S3 sit in one deep-nwell island,
* its p-well on INN and its deep nwell on VCM: no body effect, so 2 um passes at ss_cold what a
* substrate NMOS needs 40 um for, and INN's junctions have almost no voltage across them
* ---- S1: SENSE -> INN, on when TEST = 0
XS1N  SENSE TB  INN  INN  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ~12 kOhm at ss_cold with VQ at 1.52 V: its pole with the 0.35 pF electrode ~36 MHz, clear of
* the 3 to 6 MHz crossover; W no larger, since its gate carries VQ's ripple into CF
* ---- S3: SENSE -> VCM, on when TEST = 1 (parks the electrode, DR7)
XS3N  SENSE TI  VCM  INN  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* only holds DC: ~30 kOhm is far below 1/(w0 0.35 pF) = 14 MOhm
* ---- S2: CTP -> VCM, on when TEST = 0; substrate, as CTP follows TONE in TEST
XS2N  CTP  TB   VCM  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CT then loads INN like a grounded cap; ~35 kOhm at ss_cold with its body effect, its pole
* with CT ~23 MHz, against CT's 24 MOhm at f0
* ---- S4: CTP -> TONE, on when TEST = 1
XS4N  CTP  TI   TONE VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* like S2: 0.08 deg at f0 in series with CT; off, a rail-tied TONE passes ~30 pA into CTP
* ---- power-on reset: INN to CAO through one small NMOS while RST is high; small, so the release
* leaves about 1 fC on INN
XRIN  RSB  RST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRIP  RSB  RST  VQ   VQ   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRJN  RSH  RSB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRJP  RSH  RSB  VQ   VQ   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two inverters on VQ: RSB and RSH face INN through the switches' overlap and wiring, so they
* stay quiet
XSR   INN  RSH  CAO  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* regular Vt: ~1.3 MOhm at ss_cold with RSH at VQ, so INN settles within a few us (regular PMOS
* there were ~50 MOhm and took 300 us); off at Vgs <= -0.4 V once released, it passes ~0.3 pA
* from INN at ff_hot, its junction's; no series pair, whose middle only leakage would define
.ends vt_ca_net

* ---------------------------------------------------------------------------------------------
* Tracking pseudo-resistor INN -- CAO (DR6)
* MA and MB back to back in weak inversion, each gate a replica's Vb below its outer node (GA from
* a current-free copy of VCM, GB from CAO): IS = IREF x unit ratio, R = 2 Ut/IS at 0 and V/IS at
* V, ~3 GOhm at 0 to ~40 GOhm at +-0.55 V, the same both ways
.subckt vt_ca_pr VDD VSS IB VCM INN CAO
XMPU  NBD  IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IU ~ 45 nA from the 1 uA diode (W/L 1/20 against 1): feeds the NMOS reference
XMND1 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND5 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND6 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND7 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND8 NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* IREF sinks: five units in series against eight in parallel, IU/40 by count (~1.3 nA)
XMPP  PA   IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IU into the VCM copy: MFA takes IU - IREF (~34 IREF), MDA and MRA take IREF
XMFA1 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA2 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA3 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA4 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA5 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA6 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA7 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA8 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA9 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA10 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA11 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA12 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA13 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA14 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA15 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA16 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA17 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA18 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA19 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA20 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA21 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA22 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA23 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA24 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA25 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA26 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA27 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA28 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA29 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA30 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA31 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA32 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA33 VSS VCM PA PA sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower: 33 units against MDA's one, equal current density; L = 8 for low DIBL
XMDA  QA   QA   PA   PA   sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode: gives back the follower's |Vgs|, so QA = VCM, now with IREF of drive
XMRA1 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA2 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA3 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA4 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA5 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA6 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA7 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA8 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA9 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA10 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA11 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA12 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA13 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA14 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA15 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA16 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA17 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA18 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA19 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA20 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA21 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA22 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA23 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA24 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA25 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA26 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA27 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRA28 GA GA QA QA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB1 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB2 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB3 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB4 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB5 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB6 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB7 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB8 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB9 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB10 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB11 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB12 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB13 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB14 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB15 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB16 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB17 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB18 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB19 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB20 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB21 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB22 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB23 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB24 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB25 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB26 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB27 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB28 GB GB CAO CAO sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replicas at IREF: 28 units of the halves' own 1 x 20 um device against 4 in series: IS =
* IREF/112 (~10 pA); separate instances, so a mismatch sample draws each unit
XMA1  XA1  GA   INN  VCM  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2  XA2  GA   XA1  VCM  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3  XA3  GA   XA2  VCM  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4  X    GA   XA3  VCM  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  XB1  GB   CAO  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  XB2  GB   XB1  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3  XB3  GB   XB2  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4  X    GB   XB3  CAO  sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* halves: four 1 x 20 um lvt PMOS in series (W/L 1/80), so Vb stays >= 0.09 V at ff_hot. MA's well on VCM, where INN sits: INN's junctions see only the OTA's
* offset, and the well's own junction to the substrate hangs on driven VCM; MB's well on CAO
.ends vt_ca_pr
