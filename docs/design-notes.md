# Viotick design notes

Where the design departs from the plan (the architecture, as corrected by the design review), and
each design failure met on the way, with its cause and fix. Figures name the run that made them;
all are schematic (transistor netlists with estimated wire loads) unless a note says otherwise.

## Departures from the plan

- **VCM is a filtered fraction of VDD, not a VSS-referenced source** (vt_bias). A res_high_po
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
- **Transient step 20 ns, not 50 ns**: with the twin at a 50 ns maximum step its frequency read
  -8.9 ppm against the analytic f0, over the 2 ppm that the plan allows; at 20 ns it reads
  -1.4 ppm (tests/test_resonator.py, the twin at -40, 27 and 85 C). The twin still cancels the
  rest in err_ppm.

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
  point is 2500 to 117000 (loopgain bench, lim_gain, five corners), not the plan's 100. So the
  loop gain is 55 to 88 dB, and a tenth of R2 (-20 dB) cannot bring it under 20 dB. It does move
  the loop phase by about 22 deg, because the lag-cancelling fraction, sized for the full R2, then
  over-cancels. So the planted fault names spec:loop_phase.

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
