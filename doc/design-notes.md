# Viotick design notes

Where the design departs from the plan (the architecture, as corrected by the design review), and
each design failure met on the way, with its cause and fix. Figures name the run that made them;
all are schematic (transistor netlists with estimated wire loads) unless a note says otherwise.

## Departures from the plan

- **VCM is a filtered fraction of VA, not a VSS-referenced source** (vt_bias). Since the analog
  rail, the divider taps VA/2, the centre of the charge amplifier's output window on VA (the
  headroom bench prints VCM's distance from the centre, 0 mV, and the room each side: 0.63 V at
  ss_cold). The first circuit's note follows. A res_high_po
  divider taps 0.47 VDD and two RC poles to VSS (about 16 kHz and 8 kHz) follow it. Above a few
  tens of kHz VCM is held to VSS by the poles' capacitors, so the 1 MHz supply square reaches it
  only through the divider's attenuation at 1 MHz; at DC VCM tracks VDD (0.76 V at 1.62 V, 0.93 V
  at 1.98 V), which keeps the PMOS input pairs' headroom proportional to the supply. Why: a
  VSS-referenced reference that holds 0.75 to 0.85 V over -40 to 85 C untrimmed needs a
  bandgap-class block for a node whose DC value matters only for headroom. Run: vt_bias operating
  point at the five corners (scratch runs of the biasup deck): VCM 0.846 V tt, 0.76 V ss, 0.93 V ff.
- **The differentiator's lag-cancelling fraction is a MIM capacitive divider**, not a res_high_po
  divider (vt_diff). The plan's 4.8 MOhm resistive divider draws (CAO - VCM)/4.8 MOhm, 106 nA at
  0.51 V of CAO swing, out of VCM, whose impedance at f0 is about 250 kOhm: 26 mV on VCM in
  quadrature with CAO, which the charge amplifier's noise gain (about 2.5) returns to CAO as a
  phase error of several degrees. CA = 32 fF from CAO and CB = 1.35 pF to VCM give a = 1/48 and
  draw 3.5 nA (benches/diff_ac.spice, ivcm_na, tt). A back-to-back PMOS pseudo-resistor in a well
  on VCM holds INP's DC level. The ratio of like MIM capacitors tracks over process and
  temperature just as the resistor ratio did.
- **vt_lim has a CLK port**: the counter's clock is a separately buffered copy of LO, so the
  counter's load and its edges stay off the actuation path.
- **Bias distribution**: each biased block holds its own PMOS diode at its IB port and vt_bias
  sinks 1 uA (0.7 to 1.5 uA over the corners) into it from an NMOS mirror, so every PMOS line is
  made and decoupled against VDD inside the block it feeds.
- **Transient step 100 ns, not 50 ns** (50 ns for the ripple bench). The chip benches with the
  extracted core took up to 29 minutes a run at 20 ns, so CI missed its time. At tt, with the
  decks of the final circuit, the figures read the same at 50 and 100 ns as at 20 ns: err_ppm
  1.76 (1.8 at 20 ns), dx_1um_nm 58.0, dx_2um_nm -87.7, xss_um 1.398, startup 149.2 cycles, and
  the ripple bench at 50 ns 60.1 ns (60.3). The twin's own error grows as the trapezoidal rule's
  warp, (w0 h)^2 / 12, to -33.8 ppm at 100 ns inside the chip bench, over the 2 ppm that the plan
  asks of it. Both resonators see the same steps, so the warp cancels in err_ppm, and
  tests/test_resonator.py holds the twin to the warp's closed form within 2 ppm instead. The
  ripple bench keeps 50 ns in its rippled run, since its 1 MHz square sets the steps there
  anyway; its two fitting releases run at 100 ns. The transient decks that run no .noise also
  select KLU, about a fifth faster on the extracted chip (a 20-cycle scratch run at tt: 28.8
  against 36.5 s, the same iteration count within 1 %).

- **Input pairs' wells on their common source** (vt_diff, vt_lim's first stage; vt_ca had it from
  its first cut). The plan has "PMOS input pairs in their own wells" without saying where the well
  goes. A well on VDD couples the supply onto a high-impedance input through the gate-to-body
  capacitance.
- **Supply rejection inside vt_ca and vt_diff.** The TEST drivers and the switches' wells run
  from a quiet local rail VQ: VDD through 0.9 MOhm, 10 pF of NMOS gate to VSS. Each OTA's current
  sources take their gates from a filtered line PG: IB through 0.9 MOhm, 1 pF to VDD. Both follow
  the plan's "bias lines decoupled to their own rail", carried into the switch controls.
- **The ripple budget taken at 1.0 um** (the second review's case 1). The ripple row holds for the
  running oscillator at every corner, whose steady swing may be as low as 1.0 um. There the
  limiter input's slope is S = w0 G_DIF 0.255 V = 44 mV/us at G_DIF = 0.84, so 50 ns needs
  v_r <= 0.55 mV, not 0.8 mV. The shares scale by 0.55/0.8: CAO path 0.28 mV (CAO <= 14 uV),
  VCM 0.14 mV (VCM <= 3.4 uV), the differentiator's own 0.07 mV, the limiter's own 0.07 mV. The
  ripple bench fits its own corner's steady swing from two 20-cycle releases and releases there.
- **The divider fault lowers the swing.** In the plan, the de-gain divider's lower resistor at a
  tenth raised x_ss. With RB from DG to VSS, a tenth of RB cuts the ratio from 0.43 to 0.07, so
  the swing falls to about a sixth. The fault still fails spec:main_typical, on the low side.
- **The R2 fault is judged on loop_phase.** The limiter's small-signal gain at its self-biased
  point is 480 to 1430 (loopgain bench, lim_gain, five corners), not the plan's 100. So the
  loop gain is 40 to 49 dB, and a tenth of R2 (-20 dB) leaves it at or just above 20 dB. It
  moves the loop phase by about 20 deg, because the lag-cancelling fraction, sized for the full
  R2, then over-cancels. So the planted fault names spec:loop_phase.

- **The analog rail carries the limiter's gain stages and the counter's clock buffer stays off
  VDD's ripple.** The plan puts vt_bias, vt_ca and vt_diff on VA, and the limiter's input stages
  only if its own rejection needs it. After its cross-coupled ratio fell to 0.5 (below), the
  limiter's own input-referred transfer from VDD was 14 to 19 mV/V (lim_ac, vdd_ir_vv), so all
  five of its gain stages and its bias diode run from VA. Its output inverter for LO stays on
  VDD (it sources the divider's pulsed current). The CLK inverter runs from a local rail VK, VDD
  through about 200 kOhm into 20 pF, so its trip point no longer follows the supply's ripple. At
  tt VK sits about 40 mV below VDD and dips about 90 mV at each of CLK's edges (scratch run). On VA it would have drawn its trip-point current from
  the rail and, in the linear loop analysis, fed the limiter's output back through VA and VCM
  (-8 to -14 deg of loop phase).
- **vt_rail: 3.6 kOhm and 820 pF, not 6 kOhm.** The limiter's stages on VA raise the rail's
  current to about 28 uA at ff_hot, so R is 3.6 kOhm (drop 52 to 95 mV over the five corners,
  psrr bench) and C is 200 tiles of NMOS gate with MIM above (about 0.08 mm2), R C about 3 us.
- **A power-on reset in vt_bias** (R3-15). A 25 nA copy of the core's current charges 14 pF; two
  inverters give RST and RSTB, released about 145 us after the ramp at every corner. While RST is
  high, the charge amplifier's INN is tied to CAO, every AC-coupled node of the limiter's gain
  stages and the differentiator's INP is tied to its pseudo-resistor's far end, and the output
  inverter's input I5 and its bias node VMF are tied to VCM, through small lvt switches. The
  small-signal resistances are those of the first circuit. The supply ramp of the power-on bench
  starts the oscillator from an unpowered chip.
- **CF and CT are four 5 x 5 um units each** (vt_ca), drawn in one common-centroid array with a
  ring of dummy units, 200 fF each as before.
- **The lag-cancelling fraction is sized for the whole chain** (R3-8). CB is 16.6 x 16.6 um, so
  a is about 1/19 and cancels the whole chain's lag at tt, not only the differentiator's. The
  loop phase spans -1.48 to +2.21 deg over the five corners on the extracted core, and -2.71 to
  +2.61 deg over 30 mismatch samples at each corner (loopgain, scratch runs before the sign-off).
- **The TEST switches on INN's and CT's paths are lvt** (vt_ca). With VCM at the window's centre,
  regular-Vt switches at ss_cold had both devices nearly off at 0.79 V on a 1.58 V rail.

- **The power-on reset is a block of its own, vt_por, and its level is a Vbe against the PNPs'
  own delta-Vbe** (R4-1, R4-7). The plan takes the PTAT term from the beta multiplier's current.
  In a 12-seed scratch check, Vbe plus a copy of M1's current times a res_high_po resistor spread
  V_REL by about 35 mV (sigma): copies of M1 spread about 5 %, and the core's own M1 to M2
  mismatch alone is 2.4 %. That is twice the window's half-width. vt_por divides VDD into a node
  P and hangs two PNP branches from it, R1 into one sky130_fd_pr__pnp_05v5_W3p40L3p40 and R1 + R3
  into eight. They balance when P is a bandgap voltage, so V_REL = (1 + RT/RSH)(Vbe + I R1) +
  RT I, with every resistor of one res_high_po width, and the PNPs' mismatch is about 0.2 %. The
  comparator's loads have 4 MOhm source resistors, which cut their offset share by four. vt_bias
  keeps an output for vt_por, IBPOR (about 75 nA), which only feeds the pull-ups of vt_por's
  output stages: a dead or starting bias leaves RST high. RST and RSTB are driven from VA, since
  RSTB reaches the gates of off switches on the limiter's high-impedance nodes. The detector
  draws 0.49 to 0.86 uA. It holds about 44 MOhm of res_high_po and 60 pF of NMOS gate, and it is
  not drawn yet.
- **The ramp's end is seen by a detector of VDD still rising, not by a counted delay** (R4-8).
  A fixed R C long enough for a 10 ms ramp at ff (about 2.7 ms from the crossing) would run past
  2.5 ms at ss, since an R C product spreads about 1.3 to 1 over the corners, and the fast ramp's
  start would then miss 5 ms. A second divider has two taps 1.2 % apart, and the upper one
  reaches a comparator through about 0.34 ms of R C: the reset holds while the filtered tap lags
  the lower one. The filtered node is held at 0 V while the level is low, so every release,
  after a brown-out too, waits about 1 ms. A latch on VA lets only the level re-assert RST once
  released. A supply that rises slower than about 25 ms to 1.98 V is not seen as rising; the
  release then comes about 1.2 ms after the level is passed, while VDD still rises.
- **poweron_slow reads V_REL where the level detector trips,** not where RSTB rises: RSTB rises
  only once the ramp has ended, with VDD at its final value.
- **The limiter's output stage is released after its gain chain, in two steps** (R4-4). While
  RST is high, I5 is tied to VMF and VMF to LO through RL, so the output inverter rests on its own
  trip point, as the plan asks. The chain's own release then moves O5 by up to about 0.1 V within
  2 us (at ss_cold a held DO offset of -7.4 mV railed stage 5), so VMF and RL are released by
  RSTD, RSTB delayed 34 to 102 us by a 25 nA copy of the limiter's bias into 2 pF. I5 is then
  released from VMF by RSTS, a ramp of about 0.9 mV/us (6 nA into 7 pF of NMOS gate), so I5's
  switches pass a few hundred MOhm for some hundred microseconds and I5 settles on VMF, the trip,
  whatever O5 does. A hard release at RSTD was enough from a ramp, where O5 is quiet, but not after
  a brown-out (below). RSTS's ramp costs about 0.3 ms of the start at tt.
- **vt_ca's current-source gate line PG comes from IB through a pseudo-resistor** (R4-2). The
  plan filters each OTA's PG through a resistor; 0.9 MOhm passed the bias sink's ripple on IB
  into PG. Two 1 x 1 um PMOS back to back, in wells on their middle node, give at least 90 GOhm
  at every corner, and 1.9 pF of MIM holds PG to the rail. A switch shorts the pair while RST is
  high, so PG starts at IB. At release PG lands about 0.8 mV off IB (the switch's charge), about
  3 % of the current, and that error decays over 0.2 to 2 s.

- **Reset switches on high-impedance nodes are regular-threshold NMOS in their own p-wells**
  (R5-1, R5-7, R5-8). The plan asks for no low-threshold PMOS and no minimum-length device as a
  switch on such a node; a regular PMOS at VCM's level is too weak at ss_cold (its gate drive is
  VCM, about its threshold: 40 MOhm to 8.7 GOhm). So the limiter's pseudo-resistor shorts, vt_ca's
  S1 and S3 and its reset across CF are nfet_01v8 of L = 0.5 um, each in a p-well on its own node
  (vt_lim: the pseudo-resistor's middle node; vt_ca: one deep-nwell island with its p-well on INN
  and the deep nwell on VCM), so no junction on the node carries a bias. S2 and S4, which face
  TONE, stay in the substrate: in TEST, CTP follows TONE, and an island junction would be forward
  biased by a tone far below VCM. S1P, S2P, S3P and S4P are gone. vt_lim is still a schematic, and
  its switches will need one deep nwell each when it is drawn.
- **LO reaches the output stage's reset through a T whose middle is parked on VSS** (vt_lim). RL
  must stay on VCM once released, as VMF's far side, but LO swings to VDD: an NMOS from LO to RT
  (in its own p-well on RT, gate on RDB), a PMOS from RT to RL, and an NMOS that parks RT on VSS
  once released. LO's leak ends in VSS.
- **vt_por's level comparator has its own bias branch** (R5-2): an lvt diode and about 11 MOhm
  into an NMOS diode, NB, from VDD alone. The rise detector's divider foot NL now biases only the
  rise comparator, so LOK's transmission gate can no longer starve the level comparator. A
  second stage on two copies of IB and two inverters on VDD drive LOK, so LOK stays low until the
  bias core runs.
- **Every operating point is checked for the released state** (R5-3, R5-10). benches/released.spice
  solves the operating point with ngspice's transient fallback switched off (`optran 1 1 1 0 0 0`),
  prints the state and lets the bench run only from the released chip (README, Benches). loopgain
  solves its operating point at reltol 1e-3 with KLU (design failures below).

## Design failures

- **Long, narrow start-up PMOS fails the model's checks at ss** (vt_bias). A 0.42 x 20 um
  pfet_01v8 stopped ngspice at the ss corner on a BSIM parameter check (Pclm). Fix: two 1 x 20 um
  devices in series for the same weak pull.
- **Resistive lag fraction loaded VCM** (vt_diff): see the departure above; found by the diff_ac
  deck's ivcm_na (106 nA at tt), fixed by the capacitive divider (3.5 nA).
- **Differentiator placed at 40 f0 had 41 deg of margin** (stab_diff, tt, with the real CA and
  limiter). Cause: the loop crosses near 1.1 MHz, where the R1 C1 zero at 1.3 MHz had not yet
  lifted the feedback factor's phase. Fix: R1 39.8 -> 62 kOhm puts the pole at 26 f0. The
  margin is 55 to 56 deg at the five corners, the lag at f0 is 2.3 deg, and a MIM fraction of
  1/33 cancels it.
- **A sign-off option drained the resonator.** `rshunt=1e15` was added to every simulation to
  help the limiter's operating point. It also shunted the resonator's internal nodes, which
  carry hundreds of volts, and added about 14 % to the resonator's loss. x_ss at tt fell from
  1.39 to 1.24 um, and at ff_hot the oscillator died. Fix: the option was removed. VCM gets a
  nodeset in the chip benches instead.
- **Two chips in one deck lost the operating point** at ff_hot. ngspice fell back to a transient
  operating point, which left VCM at 0.59 V and CAO at the rail. The release then rang down, and
  the envelope bench read x_ss = 0.92 um. Fix: the envelope bench runs one chip, released twice
  in sequence. A nodeset on VCM serves every chip bench.
- **Limiter delay taken from VCM** read 5 ns and 93 ns, rising and falling, at ss_cold. Cause:
  DO's mean sits about 1 mV off VCM (the differentiator's offset), and the AC-coupled limiter
  trips at DO's mean. Fix: the freq bench's post-processing measures from DO's own mean, and
  prints DO's offset beside it.
- **The ripple bench stepped VDD's mean.** A ramp-up pulse source starts at its first level, so
  the square began 50 mV below VDD and VDD's mean stepped up when the ripple started. VCM's slow
  filter then showed 12 mV of "ripple". Fix: two pulse trains in series start the square from
  VDD's own level.
- **The start-from-rest bench read a ring-down as growth.** It took the largest displacement in
  the first and last cycles. The electrodes' DC levels deflect the mass by a fraction of a nm, so
  with a small swing both maxima were negative, and their ratio read 1.06. Fix: half the
  peak-to-peak in each window.
- **The ripple bench lost its fit between runs.** A `meas` result belongs to its run's plot and
  is gone after the next run. Fix: the figures are kept as control variables.
- **Supply ripple made the clock chatter** (ripple bench, tt). Attempts, each with its figure.
  The per-volt transfers (mV/V at 1 and 10 MHz) come from scratch .ac runs of the whole chip
  (schematic) with AC 1 on VDD, which are not project benches; the period deviations come from the
  ripple bench at tt, also schematic:
  1. Baseline: 91 to 146 CLK edges in 50 cycles, dper_pp 30.9 us. At 1 MHz the differentiator's
     output took 0.49 V per volt of VDD. Attempt 1: the input pairs' wells moved from VDD to their
     common source in vt_diff and vt_lim. That removed the supply's coupling into INP and Y
     (diff_ac and per-pin currents into VCM: 73 -> 2.3 nA/V, 60 -> 23 nA/V). DO took 0.31 V/V,
     and the clock still chattered.
  2. Attempt 2: the TEST switches' NMOS gates sat at VDD (2 fF of gate, 1 % of CF), and the
     IB lines tracked VDD only to about 1 % at 1 MHz and 11 % at 10 MHz against their wire
     capacitance. The fix is a quiet local rail VQ for the TEST drivers and switch wells, and
     filtered gate lines PG in both OTAs. CAO then takes 3.1 mV/V at 1 MHz and 13 mV/V at
     10 MHz (from 11 and 52), and DO 58 mV/V at 1 MHz. The clock is clean (49 periods in 50
     cycles), and dper_pp is 280 ns at tt, against 50 ns. After the limiter's interstage
     coupling (below), it is 276 ns at tt and 204 to 298 ns over the five corners (sign-off run).
  - Left for the next stage: CAO's own 1 MHz rejection. The OTA and its feedback network
    contribute about equally, and the plan's share is 0.14 mV/V. VCM is 100 uV p-p against
    3.4 uV. The OTA's second-stage load couples OUT to VDD through about 6 fF, which matters at
    10 MHz. The row stays in signoff/pending with its best figure.
- **The limiter did not start the loop from rest under mismatch.** The startrest review run
  (release at 1 nm, 100 cycles, 30 mismatch samples at tt and at ss_cold, at commit eb063c6) missed
  in 56 of 60 samples: growth 0.86 to 0.94, which is the bare ring-down. Cause: the limiter's five
  gain stages were DC-coupled after its input. A stage's mismatch offset, 2 to 20 mV
  input-referred through its small cross-coupled loads, railed the next two stages. The
  small-signal gain at rest then fell from 13900 to 0.001 (tt, seeds 1 and 2), so only a release
  of tens of mV at DO could start the loop. Fix: each of stages 2 to 4 is AC-coupled from the
  one before, through 0.1 pF and pseudo-resistors to a local VBL. At rest the gain is 1300 to
  190000 over 22 seeds at tt and ss_cold (operating point). In the startrest review run, 59 of
  60 samples grow 23 to 82 times in 100 cycles (runs/review-results.md). The one miss, tt
  sample 17, is the one sample whose operating point fell back to ngspice's transient one.
- **From the first cuts of the blocks:**
  - vt_ca: the first pseudo-resistor (one device a side) spanned 0.36 to 25 GOhm, and was
    asymmetric. The lvt device needs almost no gate drive at ff_hot. Fix: four devices in
    series a side, with ratios set by counting identical units.
  - vt_ca: the pseudo-resistor's VCM copy sat 10 to 47 mV low, because of unequal current
    densities. Fix: follower units matched to the current ratio, and L = 8.
  - vt_ca: with Cc = 0.25 pF the loop gain at f0 was 36 dB (0.9 deg of lag). Fix: Cc =
    0.14 pF gives 39 to 41 dB and a margin above 80 deg.
  - vt_lim: a single-ended first stage had gain 16 with a pole near 0.5 MHz, for 4.4 deg of
    lag. Fix: four fully differential stages of gain about 3.
  - vt_lim: the output inverter's feedback pseudo-resistor, hung from LO, loaded the input
    through Miller. Fix: feedback through a quiet 0.5 pF node.
  - vt_lim: a regular-Vt PMOS put the inverter's trip at 0.69 V, and the edges skewed by 32 ns.
    Fix: lvt PMOS.
  - vt_buf: the undecoupled gate of the current limiter was kicked by its drain. The fall took
    29 ns against a 99 ns rise. Fix: 0.2 pF on the gate.
  - vt_lim: the input pseudo-resistors at L = 20 put 0.3 mV of DO onto VCM through their gate
    capacitance. Fix: L = 4, for 80 uV.
  - vt_lim block benches: the operating point at tt failed without `.option rshunt=1e15`, so
    both block decks carry it (they hold no resonator). Even so, lim_ac at tt read a gain of 7
    once in a review run, from a wrong operating point. After the input pair's well moved to its
    common source, it reads 13104 at tt and converges at all five corners (runs/review-results.md).
    The chip benches carry a nodeset on VCM instead of rshunt.

### Second stage: power-on, the rail, corners and mismatch

Figures are schematic with the extracted vt_ca where they name a scratch run (signoff sim of the
project's benches, before the sign-off run that the README names).

- **A decoupling MOSFET wired as a diode.** vt_rail's first cut had the NMOS capacitor's drain on
  VA, so the "capacitor" sank the rail to 0.64 V. Fix: gate on VA, drain, source and body on VSS.
- **The limiter latched under mismatch at ss_cold** (R3-13). With mismatch (loopgain, 30 samples
  at ss_cold), stage 2, 3 and 4 of the limiter sat at 0.70 and 0.41 V with equal inputs, and the
  limiter's gain fell to 8.6. Cause: each stage's cross-coupled pair, 0.42 x 0.5 um at 0.65 of
  its diode load, runs in weak inversion, where a few mV of threshold mismatch at -40 C (kT/q
  20 mV) lifts the pair's current above the diode's: a second, latched state that would stop a
  real part, not only the simulator's convergence. Fix: the ratio is 0.5 and the loads are
  2 x 1 and 1 x 1 um (stage 1), 1.3 x 1 and 0.65 x 1 um (stages 2 to 4). The limiter's gain is
  now 240 to 4300 over the 30 samples at ss_cold, with no latch in 150 samples over the corners.
  The first circuit's tt samples 17 and 30, which fell back to a transient operating point, were
  the same latch.
- **The power-on reset through the pseudo-resistor's gates kicked INN.** The first reset pulled
  the pseudo-resistor's gate lines GA and GB to VSS, so its two halves turned fully on. At release
  GB recovers at once (CAO drives its replica) while GA takes about 40 us (45 nA into 5 pF of
  gates), so the INN half's inverted channels (640 fF of gate) expelled about 100 fC onto INN
  after the CAO half was already off. CAO stepped from 0.80 to 0.29 V and took milliseconds to
  return, the step ran through the differentiator into the limiter and railed it, and the
  power-on bench did not grow within 6 ms at tt. Fix: the pseudo-resistor is left alone, and a
  pair of 0.42 x 0.35 um lvt PMOS in series ties INN to CAO during reset (about 1 fC at
  release). The power-on bench at tt then reached 10 nm 0.60 ms after the ramp (2.8 ms in the
  design as it stands, whose output stage resets to VCM: see below).
- **VCM at the window's centre lost 1.7 deg of phase at ss_cold.** The TEST=0 gate from SENSE to
  INN had both its regular-Vt devices nearly off at 0.79 V on a 1.58 V rail: about 0.5 MOhm with
  the 0.35 pF electrode. Fix: lvt switches (S1, S2, S4).
- **The limiter's later stages on VA entered the linear loop analysis.** With the limiter's gain
  near 10^4 (the first cross-coupled ratio), the tails' output conductance carried the stages'
  small-signal swing into VA, and VA's divider into VCM: VA carried 0.75 V per volt of drive in
  one ss_cold sample, and the CA's phase spread over 85 to 93 deg. With the ratio at 0.5 the
  limiter's gain is 480 to 1430 and the path no longer shows (CA phase 88.9 to 89.5 deg over 30
  samples at ss_cold). The CLK inverter on VA showed the same path at its trip point; it has its
  own rail (above).
- **The output stage's reset leaked into its self-bias.** The limiter's output inverter is biased
  by pseudo-resistors (regular PMOS diodes, about 1e-21 S at zero bias) from LO's mean, through
  VMF, to I5. The first reset tied LO, VMF and I5 together through lvt PMOS switches on a gate
  line at VDD. Whenever LO was high those switches sat at Vgs = 0 and leaked more than the
  pseudo-resistors carry: VMF stood 0.17 V above LO's mean, the limiter's edges moved by -42 to
  +141 ns (freq, sign-off run of this stage), and the ripple bench read 52 to 30047 ns over the
  five corners. Regular NMOS switches gated from VDD leaked the same way through the floating
  wells NPF and NPG whenever those sat low: I5 fell 0.56 V and LO stuck high at tt. lvt
  pseudo-resistors swamped the leak at tt but rectified LO's swing at ff_hot (duty 0.69). Fix:
  the reset ties I5 and VMF to VCM, close to the inverter's trip point, through lvt PMOS pairs
  around their own middle node, like X's and Y's. Their gates on RSTB stay 0.4 V or more above
  both nodes in operation. LO's duty is then 0.496 to 0.504 and the limiter's delays 9 to 74 ns
  over the five corners (scratch runs).
- **The power-on start was slow in some mismatch samples** (closed in the fourth stage). The review run
  (runs/review-poweron_logs.md) reaches 10 nm 0.74 to 4.07 ms after the ramp at the five
  corners, but 4 of 30 samples at tt and 5 of 30 at ss_cold take longer than 5 ms, and five do
  not reach 10 nm within 6 ms. Cause: the reset ties I5 to VCM, 30 to 50 mV below the output
  inverter's trip point, and with mismatch the weak self-bias takes milliseconds to walk the rest.
  Next: reset I5 and VMF to a replica of the inverter's trip point. The misses are listed in
  signoff/pending.
- **Still open: the limiter's edges drift apart over 200 cycles.** Half a millisecond after the
  release the limiter's delays are 9 to 74 ns at the five corners (scratch runs), but over the
  freq bench's last 20 cycles they read -50 to +149 ns, and ACT's centre skew -188 to -34 ns
  (sign-off run in CI). The output inverter's self-bias, which the weak pseudo-resistors set,
  drifts while the oscillator runs. The frequency row holds at -4.6 to +9.6 ppm, so this is the
  plan's large-signal target (R3-7), not a row; a faster, symmetric self-bias of I5 is next.
- **The freq post refused a limiter that trips early.** The delay measure took the next LO edge
  after each DO crossing, and a limiter edge that leads DO's mean crossing read as no edge. Fix:
  the nearest edge within a quarter period, signed (tests with a negative delay).
- **A repeated time stamp failed the ripple post.** ngspice's wrdata printed two steps less than
  1e-13 s apart with one time value, and the measurement code refused the table. Fix: read_table
  drops a row whose time repeats the one before; time that runs backwards still fails (tests).
- **The supply ripple, third attempt** (R3-1): the analog rail. Attempts one and two (above)
  took the row from 30.9 us to 276 ns at tt. The third puts bias, VCM, the charge amplifier, the
  differentiator and the limiter's gain stages on VA, and CLK's buffer on its own filtered rail.
  At 1 MHz VA takes 0.049 to 0.071 V/V and DO 2.3 to 3.9 mV/V over the five corners, against the
  budget's 0.07 V/V and 7 mV/V (psrr). Each step's figure at tt (ripple bench, scratch runs):

  | step | dper_pp_ns at tt |
  |---|---|
  | first circuit | 276 |
  | rail, limiter on VDD | 51.1 |
  | rail with 230 tiles, limiter on VDD | 44.7 |
  | rail, limiter's stages on VA | 46.7 |
  | rail, limiter's stages and CLK buffer on VA | 22.8 |
  | the same with CLK on its own rail and vt_ca extracted (the design as it stands) | 60.3 |

  The rows up to 22.8 ns simulate vt_ca's schematic. With the drawn core the charge amplifier's
  1 MHz transfer from VDD is about three times the schematic's (psrr, tt and ff_hot: CAO 0.39 to
  0.48 against 0.13 mV/V, DO 9.3 to 9.9 against 2.3 to 2.7 mV/V). Within the core the input
  pair's common source TAIL takes 1.75 mV/V against 0.90 and the first stage's output 1.64
  against 0.80 (scratch .ac of the chip, tt). So the layout couples the rail into the input
  stage, and the pair's gate capacitance on INN carries TAIL's ripple onto the virtual ground.
  What remains to try is the layout's coupling into TAIL and the first stage, and a cascoded
  tail, which the headroom at VCM = VA/2 allows only with a smaller tail vds_sat. The row stays
  in signoff/pending with these figures. The sign-off run of commit 1f4ad03 reads 42.3 ns
  (ss_cold), 46.5 ns (ss_hot), 60.0 ns (ff_hot), 60.8 ns (ff_cold) and 61.2 ns (tt): met at the two
  slow corners only (README, Results).


### Third stage: the model, the counter, noise

Figures name their scratch run (`signoff sim` of the project's benches at one corner, vt_ca
extracted) unless they name the sign-off run in the README.

- **The limiter toggled several times at each crossing under its own input noise.** The noise
  bench reads 6.6 to 10.7 mV rms at DO from 10 f0 up to the limiter's bandwidth, against a slope
  of only 34 to 42 mV/us at 1.0 um, and the noise's rate of change is 1.2 to 4.9 times that slope.
  Most of it is the charge amplifier's first-stage mirror (its 1 x 1 um NMOS pair, thermal and
  flicker) at about 310 nV/rtHz at CAO near 1 MHz, which the differentiator lifts by R2/R1, about
  22, above its R1 C1 pole. A transient with that noise injected (benches/chatter.spice) showed
  LO rising 10 to 66 times more than the 17 or 18 cycles at the five corners, and the first cut's
  CLK, an inverter from the same node, did the same: the counter would have counted a glitch
  burst at every edge. Transient devices are silent in ngspice, so no other bench could see it.
  Fix: CLK now leaves the loop through a glitch filter on VK, an inverter, about 2 MOhm and
  0.5 pF (tau about 1 us) and a Schmitt trigger (thresholds 0.60 and 0.28 of VK at tt). Each
  burst lasts under a microsecond, so CLK passes each edge once, about 1.4 us after LO. The
  chatter bench reads no extra CLK edge at any corner with 1.03 to 1.16 times DO's .noise rms
  injected; its row clk_single_edges holds it. The delay is outside the loop, so the frequency is
  untouched. LO and ACT still chatter at each crossing: the resonator filters ACT's bursts, and
  the next step is a quieter first-stage mirror in vt_ca (a longer, larger NMOS pair), which needs
  the layout drawn again. It is listed in signoff/pending.
- **The glitch filter's first cut pulled its own rail down.** With 0.5 um Schmitt devices and
  1 MOhm into 1 pF, the slow input's through current (19 uA) and the RC's charge dipped VK by
  0.35 V at each edge, and CLK's period wandered by 109 ns p-p with LO steady to 0.2 ns (a
  13-cycle scratch run at tt). Fix: L = 4 um in the Schmitt trigger (2 to 4 uA) and 2 MOhm into
  0.5 pF; VK now dips 150 mV and CLK's period holds to 0.95 ns p-p at a 10 ns step. At the
  benches' 50 ns step the same run reads 9.8 ns, a numerical floor of the slow regenerative
  switch, which the ripple bench's CLK periods carry.
- **The model would not solve its operating point.** OpenVAF's model divided by half of
  V(VDD, VSS), which ngspice's first iteration holds at 0, and every iteration after it read NaN.
  Fix: the limiter's half swing is floored at 0.1 V.
- **The twin's own error at 100 ns** is the trapezoidal rule's warp and cancels in err_ppm (the
  departure above); tests/test_resonator.py now holds the twin to the warp's closed form.

### Fourth stage: the release

Figures name their run: scratch runs are `signoff sim` of the project's benches at one corner
with vt_ca extracted, before the sign-off run that the README names.

- **The drawn core doubled the charge amplifier's supply transfer** (R4-2), and the ripple row
  missed at tt, ff_cold and ff_hot after three recorded attempts. The extracted netlist's
  capacitors, read node by node, and scratch .ac runs of the chip with groups of them deleted
  named the paths:
  - PG, the current sources' gate line, strayed 2.95 mV/V from VA at 1 MHz (about 5 % of VA's
    ripple), through its 16.7 fF of band line and trunk to VSS and through the bias sink's
    ripple on IB coming through its 0.9 MOhm. PG enters through the tail and the second stage.
  - INN's small capacitances to nodes that follow VA (RSB, the reset inverter's output, 0.24 fF;
    IB, VA and PG about 0.05 to 0.08 fF each) cost about 0.2 to 0.3 mV/V of CAO per fF.
  - TAIL's own capacitances hardly matter: deleting them moved CAO from 0.43 to 0.41 mV/V. Its
    11 fF to VSS is the pair's well junction to the quiet reference.
  - At ss_cold the tail source's output conductance passed VA's ripple into TAIL, with only
    about 0.25 V across it.

  Each attempt's figures (ripple bench, dper_pp_ns, scratch runs; psrr at 1 MHz):

  | attempt | change | CAO, DO at 1 MHz (tt) | ripple |
  |---|---|---|---|
  | before | the drawn core of commit 1f4ad03 | 0.43, 9.3 mV/V | 42.3 to 61.2 ns (sign-off run) |
  | 4 | reset inverter on VQ; PG from IB through a pseudo-resistor; PG's line between VDD's and IB's | 0.168, 4.10 mV/V | tt 38.9, ff_cold 32.3, ff_hot 25.4 ns |
  | 5 | CPG 1.9 pF; a metal-4 shield on VSS under INN's crossing; S3 beside S1 | 0.090 to 0.105 mV/V, 0.247 at ss_cold | tt 44.1, ss_cold 45.0, ss_hot 22.3, ff_cold 20.2, ff_hot 17.4 ns |
  | 6 | the tail source at W/L 15/6 (two 7.5 um fingers) | 0.043 to 0.085 mV/V at the five corners | tt 33.1, ss_cold 25.2, ss_hot 20.6, ff_cold 17.5, ff_hot 16.2 ns |

  Attempt 5 lowered DO's ripple (765 to 523 uV p-p at tt) and yet the row rose at tt: most of
  what remains is added after DO, in the limiter's CLK path (DO's own crossings vary only 5.5 to
  9.5 ns p-p). With the limiter's reset of this stage the row reads 20.3 to 24.7 ns in scratch
  runs at tt, ss_cold and ff_cold; the sign-off run's figures are in the README. vt_ca grew from
  147.2 x 135.9 um to 149.1 x 151.6 um. DO's transfer at 0.1 MHz, 11.7 to 17.9 mV/V, is still
  over the budget's 6: the rail's pole is near 54 kHz, so VA carries about 0.47 V/V there, and
  VCM's 2.2 to 3.0 mV/V returns through the charge amplifier's noise gain of about 1.8. An ideal
  vt_ca reads 13.7 mV/V at tt there, so the cure lies in VCM's filter or the rail; it is listed
  in signoff/pending.
- **The reset released with VDD at 1.06 V on a 10 ms ramp** (R4-1). The first circuit's
  poweron_slow at tt: RSTB rose 4.1 ms before the ramp's end, and at the ramp's end CAO sat 357 mV
  above VCM and I5 485 mV below VMF; the displacement did not reach 10 nm within 6 ms. Fix:
  vt_por (above). Its first cuts failed in these ways, each mended before the block landed:
  a reference from the beta multiplier's current spread too far under mismatch; regular PMOS
  comparator loads starved below about 1.2 V and let the level output rise at 1.05 V; IB as the
  comparator's tail glitched the level output at about 0.89 V while IB turned on and lost the
  brown-out, because IB collapses at 1.0 V (the tails now come from a diode at the foot of the
  rise detector's divider, a bias from VDD alone); the slow node, barely moved after a brown-out,
  re-released after 8 us (it is now held at 0 V while the level is low); and discharging the
  slow node through its resistor loaded the level divider, moved V_REL to 1.74 V and oscillated
  (the rise detector has its own divider and a transmission gate).
- **The reset to the inverter's own trip point did not start every seed at ss_cold** (R4-4). It
  took tt to 30 of 30 samples within 5 ms, but at ss_cold six of the first nine samples did not
  grow. Cause: the chain's own release moves O5 by about 0.1 V within 2 us, after I5 was already
  released at the trip; the pseudo-resistors barely move at -40 C. Fix: the output stage's
  release waits for RSTD (above).
- **After a brown-out the output stage's release caught I5 at one phase of O5's swing.** With the
  resonator still swinging 1.3 um when the reset released, O5 swung its full +-0.48 V and RSTD
  tied I5's charge at whatever O5 was at that instant: I5 then swung 0.93 to 1.37 V about a
  0.92 V trip, LO stayed low, and the envelope decayed on as if undriven (brown-out bench, tt).
  A slow ramp on all the output stage's switches did not help either: RL's PMOS link to LO conducts
  only while LO is high, so during the ramp it pulled VMF and I5 up. Fix: VMF and RL still switch
  at RSTD, and only I5's pair, now between I5 and VMF, opens on the slow ramp RSTS.
- **Tracking capacitors on I5 stopped CLK at ff_hot.** After a supply step the output inverter's
  trip point moves by 0.48 of VDD's step while O5, and so I5 through CC5, holds (R4-8). A clamp
  from I5 to VMF cannot help, since I5's own swing (+-0.38 V in lim_tran) is larger than the
  offset to correct. A MIM capacitor like CC5 from I5 to VA, with half of VMF's capacitance to VA,
  moved both by about half of a step (a 1.62 to 1.98 V step left I5 25 mV from the trip, against
  119 mV without them, scratch run at tt), but it halved I5's swing to about +-0.2 V. At ff_hot
  that no longer turned the lvt PMOS of the LO and CLK inverters off: LO swung only 0.17 to
  1.87 V on 1.98 V, CLK peaked at 1.41 V and rose 12 times in 18 cycles (chatter), and the ripple
  bench counted 18 CLK edges in 50 cycles (sign-off run of commit 4e6898e). Fix: the capacitors
  are gone; without them LO swings 0.08 to 1.94 V and CLK reaches 1.84 V at ff_hot (scratch run).
  The inverter's re-centring after a supply step is listed in signoff/pending with CAO's.
- **A transient operating point leaves the chip in reset.** vt_por's latch can sit either way at
  DC, and where ngspice's operating point falls back to its transient one the ramp starts the
  reset, which has not released when the .ac or .noise begins: the noise bench read 0.55 mV of
  noise at ss_cold with the limiter's gain at 3e-5, and three loopgain samples at ss_cold read
  -138 dB (sign-off run of commit 4e6898e). Fix: the benches that solve an operating point for
  .ac or .noise (loopgain, noise, psrr, headroom) nodeset RST low and RSTB high, as they already
  did VCM.
- **The displacement-release deck stopped at its first step** (DR1). KLU failed with 1330 V held
  across Cm through the operating point. Fix: the release_x deck runs without KLU, and its
  displacement run lasts 12 ms, since CAO takes 1.5 to 5.6 ms to return to its window.

### Fifth stage: the release's remainder

Figures name their run: scratch runs are `signoff sim` of the project's benches at one corner
with vt_ca extracted, on the circuits of this stage before the sign-off run that the README names.

- **A VDD-level node leaked into VCM** (R5-1, R5-7). vt_lim's XSL1, pfet_01v8_lvt 0.42 x 0.35 um
  from LO to RL with its gate at VA, passed 481 nA at ff_hot in a DC run of that one device, and
  XSL2 carried it to VCM: VCM sat 176 mV over its rest with 84 mV p-p a cycle, and LO rose 7 times
  a cycle (tone bench, ff_hot). At tt the same leak, about 3 nA on average, held VCM 4.6 mV over
  its rest (freq bench): no bench had printed it. Fix: the T above; the freq bench now reads VCM's
  offset -0.08 mV and 0.50 mV p-p at tt. Attempts on the way, each failed:
  1. RL parked on VSS: the XSM pair's junctions, 1 V across them, outweighed the TOhm
     pseudo-resistors; LO at rest sat 0.63 V off VDD/2, and the limiter's gain at tt fell from 812
     to 104 (lim_ac).
  2. An NMOS T with gates shifted to VDD by two inverters met the VCM and ripple rows, but the
     operating point at ss_cold fell back in 28 of 30 loopgain samples.
  3. A PMOS T and pfet_01v8 pseudo-resistor switches: at ss_cold X took 0.8 ms to settle, VBL sat
     135 mV off at the release, and the power-on start did not reach 10 nm within 6 ms.
- **The TONE pin leaked into VCM** (R5-8). vt_ca's S4P, pfet_01v8_lvt 1 x 0.35 um, passed 416 nA
  at ff_hot with TONE tied to VDD, and VCM rose 806 mV (an operating point of the extracted core).
  Fix: S4P removed, S2 and S4 nfet_01v8 8 x 0.5 um (35 kOhm, a pole with CT at 23 MHz). VCM now
  moves at most 0.044 mV with TONE anywhere from VSS to VDD at the five corners. Attempts on the
  way: regular PMOS reset switches across CF took 300 us to settle a 400 mV kick at ss_cold; two
  NMOS in series left their middle near 0.09 V and leaked 4.3 pA into INN (CAO 7.5 mV off at
  ff_hot); a substrate NMOS for S1 had about 250 kOhm at ss_cold from body effect, a pole near
  2 MHz that cost 0.43 deg of the CA's phase (the deep-nwell island cures both).
- **Leakage sums at ff_hot** (1.98 V, 85 C; DC runs of each off device alone, gate at its driven
  level, drain at its worst level; TEST low). Budget: a 1 mV move, about 0.6 nA for VCM.

  | node | what its off devices pass | its move |
  |---|---|---|
  | VCM | vt_lim 5.4 pA (XSLB from RT at 0 V 1.3 pA, XSL2's junctions 2.5 pA, the reset pairs about 0.5 pA each, symmetric); vt_ca 57 pA (TONE at VDD) to 87 pA (TONE at VSS), mostly the island's deep nwell to the substrate (46 pA) and S4N (3.5 to 33 pA); vt_diff's reset pair, regular Vt, off by VA - VCM | under 0.15 mV on 1.5 MOhm |
  | X, Y, B1X to B3Y, VBL | the reset pair at +-0.3 V: +-0.54 pA, symmetric; rectified part under 0.001 pA | under 0.2 mV |
  | I5, VMF | XSI pair +-0.72 pA, symmetric; XSM pair to RL 0.42 pA | VMF about 40 mV on about 90 GOhm at rest, as before, inside the inverter's loop |
  | INN | S3N +-0.15 pA, the reset NMOS 0.28 pA, the island's well +-0.30 pA | CAO 0.74 mV through 2.6 GOhm |
  | CTP | S4N 3.5 to 33 pA, S2N's junctions 7 pA, into VCM through S2 | under 1 uV |
  | PG | XPRS +-0.11 pA | 0.11 mV |
  | vt_por's S, RFT, T1 | XTGN 5 pA, XTGP 4.5 pA, XSD 3.5 pA, XSH 0.56 pA | against its comparators' 10 nA sinks |

  The old XSL1 passed 481 nA and S4P 416 nA in the same runs.
- **The level detector read "above" at 1.2 V and oscillated** (R5-2). Cause: the comparators'
  tails hung from NL, which LOK's own transmission gate loaded. Fix: the level comparator's own
  bias (above). Failures on the way: a regular PMOS output stage on lvt loads raised V_REL by
  44 mV (a comparator gain of 200 needed 2.5 mV of input); regular PMOS loads starved under about
  1.1 V and LOK read high from 1.0 to 1.15 V; large lvt loads on a small O1 let D1 ride up with a
  1.3 V/ms ramp and LOK pulsed at 0.57 to 0.68 V; at ss_hot under 0.6 V the comparator could not
  follow a ramp until its second stage was fed from IB; load source resistors of 7 MOhm spread
  V_REL by 18 mV sigma at tt (22 MOhm: 9.9 mV over 20 samples); a 22 MOhm source resistor in the
  second stage left O1B mid-rail at ff_hot and drew 1.5 uA. vrel on the final circuit at the five
  corners (scratch run of commit 9aec76d): V_REL 1.483 to 1.504 V at 40 V/s, re-fire 1.394 to
  1.408 V, h 80 to 105 mV, no LOK edge on any plateau, RST held; on the chip, poweron_slow reads
  1.492 to 1.515 V (sign-off run).
- **Operating points fell back to ngspice's transient one** (R5-3). With the transient fallback
  switched off, a sample whose operating point Newton's method cannot find is an error and prints
  no figure; the released-state check catches a chip in reset or a latched stage. The loopgain
  run with 30 samples at every corner then showed the circuit's own difficulty at the operating
  point (signoff's ngspice start-up file selects HSPICE compatibility, in which Newton's method
  alone did not converge even at the nominal ss_cold; gmin and source stepping did). Attempts:
  1. 10000 Newton iterations: the first operating point converged, but the .ac's own operating
     point, solved again from it, gave a small-signal chain 80 dB down with the same node voltages
     to 2 mV (nominal ss_cold). Reverted.
  2. gmin 1e-15 S: Newton failed at tt, and I5 sat 22 mV off VMF in most ss_cold samples. Reverted.
  3. reltol 1e-3 with KLU for loopgain's operating point (SPICE's default reltol; the .ac figures
     move under 0.01 dB at the nominal corners): 12 failing samples of 150 before, 4 after with
     the limiter of this stage, and 2 (ff_cold samples 7 and 9) with vt_por's final circuit; with
     the bench resonator's capacitance multiplier (below) a clean-clone run of commit dc0f0a2
     found 1, ff_cold sample 4, and ss_cold sample 14 read -76.7 dB: its first operating point
     came by source stepping and passed the check, but the .ac's own solve, from that point,
     landed on a state with CAO 0.71 V above VCM and LO at 1.61 V.
  4. The check now runs on a second solve from the first, the point that every analysis after it
     reproduces, and it also requires CAO within 50 mV of VCM: that sample is caught, and the
     second solve, started from a stepped point, converges where the first did not. Loopgain with
     30 samples at the five corners then met both rows in all 150 samples (37.6 dB or more, -1.82
     to +2.74 deg, a `signoff sim` run of commit 82282db). The sign-off run of the same commit,
     which loads the models through the kit's library, still finds two: ss_cold sample 14 lands
     on the railed state at the second solve, and the check rejects it; ff_cold sample 4 has no
     operating point. The other 148 meet both rows (37.9 dB or more, -1.74 to +2.50 deg). Both
     stay listed in signoff/pending.
  Nodesets for vt_por's second stage, inverters and rise detector made no difference to the count
  in attempt 3, and stay as guesses of the released state.
- **The resonator rang down at ff_cold with a Q near 16** (a clean-clone run of this stage's
  circuit: freq held 50 cycles, the model bench read 14631 % against the transistors). With the
  transient fallback off, the chip's operating point at ff_cold is reached only through source
  stepping, which leaves ngspice's 1e-12 S from each node to ground; the resonator's node between
  Lm and Cm carries 665 V per um, so that shunt alone dissipates about 100 times Rm's loss, and the
  twin rang down with it. The same had been seen at review (R5-3) after the transient fallback.
  Fix: Cm in the bench resonator and its twin is a capacitance multiplier (the branch current into
  1e4 Cm, its voltage times 1e4), so no node of the motional branch that a shunt can load carries
  more than a few volts; the twin's ring-down test holds Q and f0 at -40, 27 and 85 C, freq at
  ff_cold reads +9.8 ppm over 200 cycles and the model 1.6 %. chatter's operating point at ff_cold,
  without KLU (its .noise), was not found at reltol 1e-4; it runs at 1e-3, as it counts edges and
  reads no period.
- **VCM passed the supply at 0.1 MHz** (R4-10, listed). VCM's two RC poles at 16 and 8 kHz left
  2.8 mV/V of VDD on VCM at 0.1 MHz, where the rail passes about half of it, and the charge
  amplifier returned it to DO as 13.8 mV/V at tt (psrr). Attempt 1 of this stage: both poles three
  times lower (60 pF of NMOS gate each): DO 5.4 / 4.9 / 6.4 mV/V at tt / ss_cold / ff_hot, at
  1 MHz 1.5 to 2.1 mV/V (was 0.66 at tt: VCM's share had partly cancelled the charge amplifier's
  own). What remains is the charge amplifier's own transfer from VA; it stays listed.
- **The power-on benches took most of CI's time** (R5-11). Each simulated the whole ramp and the
  reset at a 100 ns step. The growth figure reads no period, so they now run at 500 ns: poweron at
  tt 2.2634 against 2.2599 ms, 21 s against 50 s; poweron_slow at tt 1.137 against 1.157 ms,
  60 CPU-s against 280.

### The model (model/viotick.va)

The model is the chain as its equations: the charge amplifier as a transimpedance
-(rpr || cf) / (1 + s / 2 pi fca) from SENSE, held at VCM, to CAO; the differentiator as
-(gdif / w0) s with a first-order section for its phase at f0; a tanh limiter with the measured
small-signal gain, sign and phase; and ACT's measured swing and centre through the follower's
output resistance. It is continuous time only. The model bench (meas/model.py) takes every
parameter at the running corner from block decks on the sign-off's netlists: cf from the extracted
vt_ca's transimpedance at f0, rpr from its real part at 1 Hz, fca from its 3 dB point
(model/ca_z.spice); gdif and the lag from benches/diff_ac.spice; the limiter's gain and lag from
benches/lim_ac.spice; ACT's swing and centre from benches/lim_tran.spice; the follower's output
resistance from model/buf_rout.spice. The transistors' releases at 1.0 and 2.0 um, 20 cycles
each (model/release.spice), and the model's same releases are fitted as in the envelope bench. In
scratch runs at the five corners the model's x_ss lies within -1.4 to +0.9 % of the transistors'
(1.15 to 1.75 um), and it starts from 1 pm to 90 % of its swing in 42 to 52 ms.
