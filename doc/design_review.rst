Viotick design review
=====================

This table holds every finding of Viotick's design reviews: the review of the plan (DR1 to
DR11), the second review of the plan (R2-1 and R2-2), the review of the first circuit (R3-1
to R3-15), what the third stage's own runs found (N1 and N2), the review of the first release
candidate with its plan change (R4-1 to R4-10), the review of the release's first landing
(R5-1 to R5-11), and a gap in the documents (N3). For each you find the failing case, its
severity, the fix or the reason for none, the test or run that shows it closed with its result,
and its state. The sign-off run is ``signoff run signoff/viotick.toml`` (the README names its
date and commit). The review run is
``make review``, each step recorded in runs/review-STEP.md (runs/review-results.md holds the first
circuit's review run). The dead-core run is ``make deadcore``,
recorded in runs/deadcore-results.md, and the crossings run is ``make crossings``, recorded in
runs/crossings-results.md. DR and R2 figures are from the first circuit's schematic. R3 figures
are from transistor netlists with estimated wire loads and vt_ca extracted from its layout,
unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 22 31 10

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - state
   * - DR1
     - A release at 2.0 um with zero velocity swings CAO below VSS until the pseudo-resistor
       re-centres it, which biases freq and the x_ss fit
     - medium
     - release at zero displacement with full velocity (benches/resonator.spice)
     - envelope bench, CAO's extremes in the 2.0 um release: CAO - VCM within -0.566 to
       +0.565 V at the five corners (sign-off run)
     - closed: the displacement release is built beside it (release_x review bench, scratch
       runs on the circuit of commit 6561dfc at tt, ss_cold and ff_hot): CAO - VCM reaches -0.37
       to +0.90 V, is back within +-0.55 V after 1.5 to 5.6 ms, and the envelope then shrinks
       60 to 113 nm over 100 cycles, against 77 to 125 nm after the velocity release
   * - DR2
     - The differentiator is unstable with poles at 100 f0, or lags 1.2 to 5 deg at f0 when
       placed for stability
     - high
     - pole for stability, lag cancelled at f0 by an in-phase fraction of CAO
     - stab_diff 54.7 to 55.6 deg and loop_phase -2.67 to +0.37 deg at the five corners
       (sign-off run); diff_ac phase at f0 -88.9 to -91.0 deg, peak gain 27.4 dB (review run)
     - closed on the schematic
   * - DR3
     - The quiet rail and the levels do not fit at 1.62 V
     - high
     - CA and differentiator on VDD, supply rejection by construction, VCM 0.75 to 0.85 V
     - headroom at rest: least vds - vdsat 184 mV at ss_cold (review run); in the 2.0 um release
       at ss_cold CAO spans 0.323 to 1.200 V and DO 0.325 to 1.246 V (sign-off run, envelope)
     - closed on the schematic
   * - DR4
     - The ripple budget does not close, so the ripple row is missed
     - high
     - shares of the limiter input's ripple allotted by path
     - ripple bench: dper_pp_ns 204 to 298 ns at the five corners against 50 ns; at tt VCM
       102 uV p-p, CAO - VCM 3.0 mV, DO - VCM 13.2 mV, X - Y 12.7 mV (sign-off run)
     - open (signoff/pending); R3-1 carries the fix
   * - DR5
     - Limiter offsets can hold it at a rail, so the part never starts from rest
     - high
     - limiter AC-coupled and self-biased at its own trip point
     - startrest, 1 nm, 30 seeds at tt and ss_cold: 59 of 60 grow 23 to 82 times in 100 cycles;
       tt sample 17 (growth 0.85) fell back to a transient operating point (review run)
     - a listed miss (signoff/pending); R3-3, R3-13 and R3-15 reopen the start
   * - DR6
     - Junction leakage through the pseudo-resistor gives volts of offset at the CA's input at
       cold
     - high
     - pseudo-resistor 2.4 to 50 GOhm over +-0.55 V by a tracking gate bias
     - ca_op: CAO - VCM -2.2 to 0.2 mV; ca_pr: 2.54 to 45.8 GOhm (review run)
     - closed on the schematic; margins 6 % (ff_hot, low end) and 9 % (ss_cold, high end)
   * - DR7
     - Leaving TEST steps CAO 0.25 to 0.75 V past its range
     - medium
     - SENSE parked at VCM in TEST, CT's free plate at VCM outside it
     - testmode at tt: cycles_back = 0, CAO - VCM beyond its swing by 2.3 mV after the edges
       (review run)
     - closed at tt; the other corners are not run
   * - DR8
     - Two planted faults cannot fail their rows
     - medium
     - circuit faults in blocks that stay schematic, each moving its row decisively
     - [[fault]] r2_tenth fails spec:loop_phase, divider_low_tenth fails spec:main_typical
       (sign-off run); the layout fault cf_via (one CF unit's via left out) fails lvs in
       signoff/vt_ca.toml
     - closed for the circuit and layout faults; the logic fault waits for the counter
   * - DR9
     - CI needs 19 to 28 min on 8 cores before layout and flow
     - low
     - twin resonator in each transient bench, testgain as a block-level .ac, ripple floor and
       ripple in one run
     - CI log's time for each bench and the whole run (README, section "Sign-off")
     - closed
   * - DR10
     - Limiter delay and ACT edges take 2.95 deg against 2 deg, a pull of 26 to 33 ppm at ss_hot
     - high
     - limiter delay <= 50 ns, ACT edges <= 0.1 us, centres matched within 30 ns
     - freq: err_ppm -11.2 to -1.3 ppm; limiter delay 48 to 65 ns, ACT edges 50 to 112 ns, skew
       -4 to 34 ns (sign-off run)
     - open: the frequency row holds, the large-signal targets are missed (R3-7)
   * - DR11
     - The kit lumps R2's distributed capacitance, so the schematic misses about 1.6 deg
     - medium
     - R2 as eight segments
     - diff_ac, eight segments against one: 0.07 to 0.18 deg at f0 (review run)
     - closed
   * - R2-1
     - The ripple bench releases at 1.5 um while the steady swing is smaller at ss_hot
     - medium
     - the bench fits the corner's own steady swing from two 20-cycle releases and releases
       there; the budget is taken at 1.0 um
     - ripple bench (benches/ripple.spice)
     - fixed in the bench; the row is still missed (DR4)
   * - R2-2
     - A stopped oscillator keeps the previous run's done and pass
     - high
     - rst_n pulsed low before every window; done still low a stated timeout after the window
       fails
     - logic bench (meas/logic.py): in d_cosim on the model's CLK, a good run then a run with the
       clock stopped reads done low at the timeout, pass low; the Icarus protocol cases add a
       stopped clock after a good run and a reset mid-window (logic_bench row in CI)
     - closed
   * - R3-1
     - The ripple row is missed four to six times over (dper_pp 204 to 298 ns against 50 ns)
     - high
     - RC-filtered analog rail VA for bias, VCM, CA and differentiator
     - ripple bench with VA's p-p at every corner (sign-off run); psrr at every corner
       (runs/review-blocks.md): VA 0.049 to 0.071 V/V, DO 7.5 to 10.9 mV/V at 1 MHz with vt_ca
       extracted (2.3 to 3.9 with its schematic, scratch runs); headroom on VA
       (runs/review-headroom.md). Third recorded attempt in doc/design-notes.md
     - open: the ripple row is missed after three attempts (signoff/pending, with its best
       figures and what remains)
   * - R3-2
     - biasup cannot fail for a core that never starts
     - high
     - the bench fails a final current outside 0.5 to 2 uA with the whole run after the ramp
     - dead-core run (tests/faults/bias_no_startup.patch removes the start-up pull-down): t_us
       1990 us at all five corners, final current 0.99 to 26.6 pA; unpatched t_us 0 us, final
       current 0.71 to 1.48 uA
     - closed
   * - R3-3
     - The start from rest rests on ngspice's operating point
     - high
     - keep that run and its listed miss; add a power-on start, VDD from 0 in 10 us, 1 nm
     - the first circuit's startrest review run is kept with its listed miss
       (runs/review-results.md); the power-on start (poweron) at five corners and 30 seeds at tt
       and ss_cold (runs/review-poweron_logs.md)
     - see R3-15
   * - R3-4
     - Ratio devices copied with m take one mismatch draw
     - medium
     - repeat the instances where the ratio matters, or state why one draw is right
     - vt_ca's replicas, reference and follower are separate instances; the remaining m= copies
       are capacitors (vt_rail, vt_bias, vt_lim), with the reason beside them. testgain and
       loopgain with 30 samples at five corners in the sign-off run
     - closed
   * - R3-5
     - The review table is not where the specification puts it
     - low
     - moved to doc/design_review.rst as this table
     - the file itself
     - closed
   * - R3-6
     - Files open with summaries of ports, equations and options
     - low
     - cut each to its title, size reasons kept beside the devices, bench facts in the README's
       "Benches" section
     - reading: every spice/ and benches/ file opens with its title; the bench facts are in the
       README's "Benches" section; device comments shortened where they had grown long
     - closed
   * - R3-7
     - DR10's large-signal targets are missed (delay 48 to 65 ns, ACT rise 112 ns at ss_cold)
     - low
     - none while the frequency row holds; reported again after the rail
     - freq bench's printed delays after the rail (sign-off run in CI, commit 072eb1e): limiter
       delay -50 to +149 ns, ACT centre skew -188 to -34 ns, ACT edges 89 to 127 ns; err_ppm
       -4.6 to +9.6 ppm
     - open: the frequency row holds; the large-signal targets are missed further than before
   * - R3-8
     - The loop phase sits 0.33 deg from its limit at ss_cold before extraction and mismatch
     - medium
     - size the lag-cancelling fraction for the whole chain's lag at tt, limiter within 0.5 deg
     - loopgain at five corners with 30 mismatch samples on the extracted core, rows
       loop_phase_mismatch and loop_gain_mismatch of signoff/viotick.toml (sign-off run)
     - closed on the extracted core
   * - R3-9
     - The headroom sum is still taken on VDD, and VCM +- 0.55 V has no room on VA at 1.62 V
     - serious
     - the sum redone on VA with the uncascoded load, VCM at the window's centre, drop under
       110 mV
     - headroom on VA (runs/review-headroom.md, schematic): least vds - vdsat 113 mV at ss_cold,
       VCM at VA/2, 0.63 V of room each side at ss_cold; CAO and DO extremes in the 2.0 um
       envelope (sign-off run)
     - closed
   * - R3-10
     - The rail's drop is largest hot (160 to 180 mV at 85 C), not at ss
     - serious
     - R at most 6 kOhm, the drop budgeted at ss_hot and ff_hot at 1.62 V, the ripple paid in C
     - psrr at five corners and four crossings: drop 52 to 95 mV at the five corners, 88 mV at
       ff, 1.62 V, 85 C (crossings run); R 3.6 kOhm
     - closed
   * - R3-11
     - The ripple rule was twice too strict
     - minor
     - period p-p <= 2 v / S with the triangle factor and the limiter's share: DO <= 7 mV/V at
       1 MHz (binding), <= 3 mV/V (stretch)
     - ripple bench and psrr at every corner; the budget is used in doc/design-notes.md
     - closed
   * - R3-12
     - VA's transfer row was 2.5 times too loose
     - minor
     - VA <= 0.07 V/V (R C >= 2.3 us) binding, <= 0.03 V/V stretch
     - psrr at every corner: VA 0.049 to 0.071 V/V at 1 MHz; R C about 3 us
     - closed
   * - R3-13
     - The loop phase fails under mismatch (ss_cold -4.53 to -2.51 deg), and tt samples 17 and
       30 have no proper operating point
     - high
     - centre the chain (R3-8), cut the spread of the CA's lead and the limiter's lag, find
       whether samples 17 and 30 are a latched state
     - loopgain rows with samples = 30 at every corner in CI. The limiter's stages 2 to 4
       latched at ss_cold under mismatch (a real second state, the first circuit's tt samples 17
       and 30 among them); fixed by a cross-coupled ratio of 0.5 with larger loads
       (doc/design-notes.md). The power-on start with 30 seeds at tt and ss_cold (review run)
     - closed on the extracted core
   * - R3-14
     - A new user's first command fails on a fresh machine: nothing installs numpy, scipy and
       matplotlib
     - medium
     - ``make setup``, run first by the README's commands, makes .venv and installs
       requirements.txt into it
     - clean clone, system Python 3.13 only, empty HOME: ``make setup test`` made .venv and
       passed 22 tests; ``make setup`` again installed nothing; ``make -n demo`` and
       ``make -n check`` set up first. The whole demo and check runs are not run here
     - closed
   * - R3-15
     - The part does not start from power-on: the limiter's input sits 0.57 V off and every stage
       is railed
     - high
     - a power-on reset in vt_bias holds RST for about 145 us while the bias settles: INN tied
       to CAO and every AC-coupled node to its pseudo-resistor's far end through small lvt
       switches, which leave the small-signal resistances as they were
     - power_on row at tt in CI (poweron bench: 10 nm 2.79 ms after the ramp, sign-off run in
       CI); the review run (runs/review-poweron_logs.md): 0.74 to 4.07 ms at the five corners;
       4 of 30 samples at tt and 5 of 30 at ss_cold take longer than 5 ms, and five of those do
       not reach 10 nm within 6 ms
     - closed at tt and at every corner; the mismatch misses are listed (signoff/pending,
       poweron-mismatch-misses)
   * - N1
     - Under its own input noise the limiter toggles 1 to 4 times at each crossing, and CLK
       with it, so the counter counts glitch bursts (noise bench: 6.6 to 10.7 mV rms at DO,
       rate 1.2 to 4.9 times the slope at 1.0 um)
     - high
     - CLK leaves the loop through a glitch filter: about 1 us of RC into a Schmitt trigger on
       VK, outside the loop; LO and ACT keep their bursts until vt_ca's first-stage mirror is
       made quieter
     - chatter bench (DO's .noise rms injected as a seeded random current), row
       clk_single_edges at every corner in CI: no extra CLK edge; LO 10 to 66 extra edges in
       17 or 18 cycles (scratch runs, and the sign-off run of commit 1f4ad03)
     - closed for CLK; LO and ACT listed (signoff/pending, lo-act-chatter)
   * - N2
     - CI took 72 minutes with the extracted core, against 25
     - medium
     - a 100 ns maximum step in the long transients (50 ns in ripple), checked against 20 ns
       at tt: every figure within 0.05 ppm, 0.02 nm and 0.01 cycles
     - CI's clean-clone run of commit 1f4ad03 (README, Sign-off): 1175 s, 882 s of it the
       benches, against 25 minutes
     - closed
   * - R4-1
     - The power-on reset does not look at the supply's level: on 1 ms and slower ramps RSTB
       rose with VDD at 1.12 to 1.37 V, CAO sat 0.41 V above VCM when VDD arrived, and 10 nm came
       9.3 ms after the ramp
     - high
     - vt_por: RST holds until VDD passes V_REL and has stopped rising, and fires again below
       V_REL less 81 to 104 mV
     - poweron_slow, a 10 ms ramp, rows power_on_slow and power_on_level at every corner in CI
       (the README gives the sign-off run's figures); on the first circuit the same bench read
       a release at 1.06 V, 4.1 ms before the ramp's end, and no growth within 6 ms (scratch run)
     - closed
   * - R4-2
     - Drawing the core doubled its supply transfer: ripple 42.3 to 61.2 ns, met at two corners
     - high
     - PG from IB through a pseudo-resistor, 1.9 pF on PG, the reset inverter on VQ, INN shielded,
       the tail source at 15/6 (design notes, attempts 4 to 6)
     - ripple row at every corner in CI, vt_ca extracted (clean-clone run of commit a267718:
       18.7 to 26.1 ns at four corners, 862.6 ns at ff_hot); psrr at 0.1 to 10 MHz
       (runs/review-blocks.md)
     - closed for the charge amplifier's coupling; the row at ff_hot (the limiter's output
       stage) and DO's 0.1 MHz transfer are listed (signoff/pending)
   * - R4-3
     - The chain's noise makes LO and ACT chatter
     - high
     - the next stage of work (the quiet chain)
     - noise and chatter benches at every corner in CI
     - open (signoff/pending, lo-act-chatter)
   * - R4-4
     - One power-on seed in seven misses 5 ms: the output inverter is reset to VCM
     - high
     - the inverter is reset to its own trip point, its reset released after the chain's
       (RSTD), and I5 released from VMF on a slow ramp (RSTS)
     - power_on_mismatch, 30 samples at tt in CI; at ss_cold, 30 samples of the circuit of
       commit a267718 (scratch run): 1.87 to 2.52 ms
     - closed
   * - R4-5
     - Committed plots name a run folder under /tmp, and the README's figures come from an
       earlier commit than its closing run
     - low
     - plot titles name the bench and the commit (meas/plots.py, COMMIT); figures from the
       closing run
     - tests/test_plots.py (titles hold no folder path); README and datasheet
     - closed
   * - R4-6
     - Limiter hysteresis against chatter would stop the start from rest
     - high
     - no hysteresis
     - power_on rows in CI (the start from 1 nm)
     - closed
   * - R4-7
     - A Vth and resistor detector cannot hold V_REL in 1.45 to 1.55 V
     - high
     - V_REL from a PNP's Vbe against the PNPs' own delta-Vbe (design notes: the beta
       multiplier's current spread too far under mismatch)
     - review run vrel (runs/review-vrel.md): 1.483 to 1.504 V at five corners, 1.475 to
       1.514 V over 30 seeds at tt (runs/review-vrel_mc.md), schematic; power_on_level in CI
     - closed
   * - R4-8
     - A release inside the window still leaves the rest of the ramp
     - high
     - the release waits until VDD has stopped rising
     - poweron_slow prints CAO - VCM and I5 - VMF at the release and at the ramp's end (README)
     - closed for the ramp; CAO's and I5's re-centring after a supply step while running is
       listed (signoff/pending)
   * - R4-9
     - A differentiator roll-off's lag cannot be cancelled by the fixed fraction a
     - medium
     - taken up in the next stage of work with the noise budget
     - loopgain with mismatch at every corner in CI
     - open (the next stage)
   * - R4-10
     - The ripple budget used a slope no corner reaches
     - medium
     - DO at most 6 mV/V at every ripple frequency, CAO at most 0.25 mV/V
     - psrr at five corners (runs/review-blocks.md); the review row supply_transfer is 6 mV/V
     - closed at 0.3 to 10 MHz; 0.1 MHz listed (signoff/pending)
   * - R5-1
     - A VDD-level node leaks into VCM at ff_hot, and the chain chatters (XSL1, lvt, 365 to 481 nA)
     - high
     - LO reaches the output stage's reset only through a T whose middle is parked on VSS;
       every switch on a high-impedance node of vt_lim regular Vt, L = 0.5 um (design notes)
     - freq rows vcm_rest, vcm_operation, vcm_ripple and lo_single_rise at every corner; ripple
       and startup at ff_hot (sign-off run, README); tone bench at ff_hot
     - closed
   * - R5-2
     - The level detector reads "above V_REL" far below it and oscillates on a stalled supply
     - high
     - the level comparator on its own bias branch from VDD, a second stage on IB and inverters
       to LOK; the rise detector's divider biases only the rise comparator
     - review bench vrel (schematic, scratch run of commit 9aec76d at the five corners): LOK
       low from 0.1 V until V_REL (its highest reading 33 to 38 mV under VDD/2), no LOK edge on
       the plateaus at 1.2, 1.3 and 1.4 V, RST held on every plateau and on the one from above;
       V_REL 1.483 to 1.504 V, re-fire level 1.394 to 1.408 V, h 80 to 105 mV
     - closed at the five corners
   * - R5-3
     - Operating points fall back to ngspice's transient one, and benches report a chip in reset
     - high
     - benches/released.spice: the transient fallback off, a released-state check before every
       analysis on a second solve of the operating point, released guesses for vt_por and the
       limiter; loopgain at reltol 1e-3 with KLU
     - loop rows with 30 samples at every corner (sign-off run, README): 148 of 150 samples
       reach the released state and meet both rows; ss_cold sample 14 is rejected by the check,
       ff_cold sample 4 has no operating point; no transient fallback anywhere
     - open: the two samples listed (signoff/pending) after four recorded attempts
   * - R5-4
     - CI takes 55 minutes against 30
     - medium
     - R5-1 first; the power-on benches at a 500 ns step
     - the clean-clone CI run's time (README)
     - see the README's time table
   * - R5-5
     - A review row is marked closed that is not, and the README holds two results tables
     - low
     - the plots drawn again from the closing run; one results table from it
     - reading doc/img and the README
     - open: the README holds one table, from the clean-clone run of 82282db; the plots in
       doc/img are not yet drawn from that run
   * - R5-6
     - V_REL on the chip sits 25 mV above the block bench
     - medium
     - the oscillation of R5-2 removed
     - poweron_slow's power_on_level at every corner (sign-off run) against vrel's 10 ms ramp
       (1.500 to 1.506 V at tt and ff_hot, scratch)
     - closed
   * - R5-7
     - Raising XSL1's gate to VDD would not end R5-1's leak
     - high
     - no low-threshold PMOS and no minimum-length device as a switch on a high-impedance node
       of vt_lim, vt_ca, vt_diff or vt_por; each off device proved by a DC run at ff_hot
     - the leakage sums in doc/design-notes.md; the VCM rows at five corners
     - closed
   * - R5-8
     - The TONE pin leaks into VCM while TEST is low (S4P, 411 to 416 nA at ff_hot)
     - high
     - S4P removed, S2 and S4 regular-Vt NMOS; S1, S3 and the reset across CF NMOS in a deep-nwell
       island on INN; vt_ca redrawn
     - tone bench, rows tone_vcm_rest, tone_vcm_operation, tone_vcm_ripple and
       tone_lo_single_rise at ff_hot with TONE tied to VSS and to VDD (sign-off run);
       vt_ca.toml SIGNOFF PASS
     - closed
   * - R5-9
     - "LOK below V_REL, rising and falling" contradicts the brown-out hysteresis
     - medium
     - LOK reads below under V_REL until the first release and under V_REL - h after it
     - vrel prints V_REL, the re-fire level and h (h 80 to 105 mV at the five corners, scratch
       run of commit 9aec76d)
     - closed
   * - R5-10
     - "No fallback note in the CI log" is not enough
     - medium
     - every operating-point bench prints its state and runs its analysis only from the released
       state; loopgain at the fast and slow NMOS and PMOS crossings at 1.62 V
     - the op_* figures of every chip bench (sign-off run); the crossings' loopgain step at
       fs and sf, 1.62 V, -40 and 85 C (scratch run of commit 82282db, the step of
       runs/crossings.sh alone): the released state at all four, 33.0 to 52.6 dB, +0.02 to
       +1.10 deg; the rest of make crossings not rerun in this stage
     - closed
   * - R5-11
     - Mending R5-1 cannot bring CI within 30 minutes on its own
     - medium
     - the power-on runs at a 500 ns step, ending at 10 nm
     - the clean-clone CI run's time and the power-on runs' CPU time (README)
     - see the README's time table
   * - N3
     - The datasheet bounded the TEST tone only from above; the README's power-on release times
       named no corner
     - low
     - a tone of 0.1 to 0.3 V; each release range with its corners
     - reading; review runs vrel and vrel_mc (commit 7145f23, schematic)
     - closed
