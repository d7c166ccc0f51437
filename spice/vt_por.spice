* Viotick power-on reset
.subckt vt_por VDD VA VSS IB RST RSTB
* ---- supply divider to P
* V_REL = (1 + RT/RSH) (Vbe + I R1) + RT (I1 + I2); every resistor res_high_po w = 0.35, ~1 MOhm
* a mm, so V_REL rests on ratios only; R1 and RSH set it flat from -40 to 85 C; RTB centres it
* at ~1.50 V on the 10 ms ramp, the comparator's delay included (~10 mV over the 40 V/s reading)
XRTA  VDD  T1   VSS sky130_fd_pr__res_high_po w=0.35 l=330
XRTB  T1   P    VSS sky130_fd_pr__res_high_po w=0.35 l=1400
* hysteresis: RTA shorted once released, so a brown-out trips 80 to 100 mV lower
XSH   T1   RST  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSH  P    VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=9190
* P filter: 3.4 pF against ~1 MOhm, ~3 us, against 1 MHz supply ripple
XCP   VSS  P    VSS  VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- level detector: two PNP branches from P
* X2 = E1 where both carry I = Ut ln8 / R3, so P trips at Vbe + I R1, a bandgap voltage; the PTAT
* term is the PNPs' Delta Vbe, not vt_bias's current, whose copies spread ~5 % in mismatch (~35 mV
* of V_REL); PNP 3.4 x 3.4 um for its 0.2 % Is mismatch
XR1   P    E1   VSS sky130_fd_pr__res_high_po w=0.35 l=5085
XQ1   VSS  VSS  E1  sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2   P    X2   VSS sky130_fd_pr__res_high_po w=0.35 l=5085
XR3   X2   E2   VSS sky130_fd_pr__res_high_po w=0.35 l=673
* Q2: eight units; ~80 nA a branch at the trip, 27 C
XQ2A  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H  VSS  VSS  E2  sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- bias from IB
* its copies only feed the comparators' output stages, so LOK and SET stay low while IB is zero
* or still turning on; lvt, IB sits ~0.6 V under VDD
XPB   IB   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- level comparator bias: its own branch from VDD, a load-like lvt diode and ~11 MOhm into an
* NMOS diode; nothing else loads NB, so the tail holds whatever the rise detector does
* the lvt diode starves the tail before the loads starve (they have ~0.3 V more room, from NB
* down to T1N), so the pair never pulls O1 down for want of load current: with no tail O1 sits at
* VDD and LOK reads below
XNBP  NBP  NBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNB  NBP  NB   VSS sky130_fd_pr__res_high_po w=0.35 l=12000
XNB   NB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- level comparator: LOK high when X2 > E1
* once the PNPs conduct (VDD over ~0.6 V) E1 sits over X2 by up to Ut ln8 until the trip, so
* a working comparator reads below from there; under that its pair is off
* pair 16 x 16 um: ~0.25 mV offset, times ~15 to V_REL
XC1A  D1   E1   T1N  VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC1B  O1   X2   T1N  VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail: two fifths of NB
XC1T  T1N  NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads: lvt, working from VDD = 0.6 V; small, so that D1 settles on the pair's few nA after a
* ramp; their ~2 mV of offset (weak inversion) would count in full, so ~22 MOhm in each source
* (gm Rs ~7) cuts it by eight; with 7 MOhm V_REL spread 18 mV (sigma) in 30 samples
XRLC  VDD  SC   VSS sky130_fd_pr__res_high_po w=0.35 l=24000
XRLD  VDD  SD   VSS sky130_fd_pr__res_high_po w=0.35 l=24000
XC1C  D1   D1   SC   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1D  O1   D1   SD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage: the load's device against three quarters of the tail, with a third of the load's
* source resistor, so it turns over near the pair's balance and reads below at balance; with the
* full 22 MOhm O1B stood mid-rail at ff_hot and the inverter drew ~0.5 uA; below, O1 sits within
* ~40 mV of VDD
* its supply U1 comes through two IB copies (~150 nA), so O1B stays low until the bias core runs:
* under ~0.6 V (ss_hot) the pair's pA cannot hold O1 against a ramp, and O1 sits at D1
XC1P  U1   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1Q  U1   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLG  U1   SG   VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XC1G  O1B  O1   SG   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: three tenths of NB
XC1F  O1B  NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* LB, LOK: inverters on VDD
XLBP  LB   O1B  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN  LB   O1B  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLKP  LOK  LB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLKN  LOK  LB   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- rise detector: SET high once S > Q2
* S follows Q1 through RF and CF, tau ~0.34 ms; Q2 sits 1.2 % under Q1, so SET waits ~4 tau after
* the ramp's end, and a 10 ms ramp keeps S over 2 % behind. A fixed delay would not do: one that
* covers a 10 ms ramp's rest at ff (2.7 ms) runs past 2.5 ms at ss, as an R C spreads ~1.3 to 1
* own divider, ~12 MOhm
XRDA  VDD  Q1   VSS sky130_fd_pr__res_high_po w=0.35 l=5417
XRDD  Q1   Q2   VSS sky130_fd_pr__res_high_po w=0.35 l=79
XRDB  Q2   NL   VSS sky130_fd_pr__res_high_po w=0.35 l=6521
* NL: the divider's ~100 nA into a diode, the rise comparator's bias; RF pulls it down at each
* LOK rise, which only slows SET
XNL   NL   NL   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RF and CF: with the divider's 3 MOhm; NMOS gate, whose oxide corner offsets the resistor's
XRF   RFT  S    VSS sky130_fd_pr__res_high_po w=0.35 l=2607
XCF   VSS  S    VSS  VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* start S from 0 V at each LOK rise
* while LOK is low, S sits at 0 V and RF is cut from Q1, so NL keeps its current; so a release
* after a brown-out waits ~1 ms too; a transmission gate, as Q1 sits 0.7 to 1.2 V
XTGN  Q1   LOK  RFT  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP  Q1   LB   RFT  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD   S    LB   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator
XC2A  D2   Q2   T2   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2B  O2   S    T2   VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2T  T2   NL   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2C  D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2D  O2   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P  U2   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2Q  U2   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2R  U2   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2E  SET  O2   U2   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2F  SET  NL   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* O1, O2 follow a fast ramp; O1 as much as D1 (the loads' gates) or more, so that after a ramp
* O1, on the smaller of the pair's currents, stays up while D1 settles
XCO1  VDD  O1   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCO2  VDD  O2   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* O1B, LOK, SET low and LB high from the first millivolts; under ~0.5 V at -40 C every current
* here is fA, below the simulator's gmin, so there these set the levels
XCLB  VDD  LB   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO1B VSS  O1B  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLK  VSS  LOK  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCST  VSS  SET  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- latch on VA
* RSTI = not (LOK and (SET or RSTB)): once released, only LOK falling sets it again
XLP1  RSTI LOK  VA   VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP2  M1   SET  VA   VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP3  RSTI RSTB M1   VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN1  RSTI LOK  N1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2  N1   SET  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN3  N1   RSTB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCRI  VA   RSTI VA   VA  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output drivers
XIBN  RSTB RSTI VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP  RSTB RSTI VA   VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIRN  RST  RSTB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP  RST  RSTB VA   VA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends vt_por
