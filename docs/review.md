# Viotick review table

Each finding of the design review of the plan ("Viotick design review of the plan", its table of
findings DR1 to DR11), and each case of the second review of the plan, with the test or run that
shows it closed, and its result. "Sign-off run" is `signoff run signoff/viotick.toml` (the README
names its date and commit); "review run" is `make review` (runs/review.toml through `signoff sim`,
outside CI), whose results are recorded in runs/review-results.md. All figures are schematic
(transistor netlists with estimated wire loads); no layout is drawn yet.

| id | finding | test or run | result | state |
|---|---|---|---|---|
| DR1 | Displacement release offsets the CA | benches/resonator.spice releases at zero displacement with full velocity; the envelope bench prints CAO's extremes during the 2.0 um release (cao_min_v, cao_max_v, caovcm_*) | CAO - VCM within -0.566 to +0.565 V at the five corners (sign-off run, envelope; the widest at ff_cold and ff_hot, where CF is low); the displacement release beside it is not built | open: the side-by-side displacement release is not built (signoff/pending) |
| DR2 | Differentiator unstable, or lagging when stable | stab_diff at all five corners with the real CA and limiter; loopgain.phase_err_deg at every corner; benches/diff_ac.spice (phase at f0 and peak gain) | diff_stability 54.7 to 55.6 deg and loop_phase -2.67 to +0.37 deg at the five corners (sign-off run); diff_ac phase at f0 -88.9 to -91.0 deg, peak gain 27.4 dB (review run) | closed on the schematic |
| DR3 | Quiet rail and levels do not fit at 1.62 V | benches/headroom.spice (every OTA device's vds - vdsat at rest) and the envelope bench's CAO and DO extremes at ss_cold | least vds - vdsat 184 mV at ss_cold (the differentiator's and the CA's tails), at rest (review run); during the 2.0 um release at ss_cold CAO spans 0.323 to 1.200 V and DO 0.325 to 1.246 V on a 1.62 V supply (sign-off run, envelope) | closed on the schematic |
| DR4 | Ripple budget does not close | ripple bench prints p-p ripple at VCM, CAO - VCM, DO - VCM and the limiter's input X - Y beside dper_pp_ns | missed: dper_pp_ns 204 to 298 ns at the five corners (limit 50 ns); at tt VCM 102 uV p-p, CAO - VCM 3.0 mV, DO - VCM 13.2 mV, X - Y 12.7 mV, against shares of 3.4 uV, 14 uV and 0.55 mV (docs/design-notes.md, ripple) | open (signoff/pending, viotick:spec:ripple) |
| DR5 | Nothing shows the oscillator starting from rest | benches/startrest.spice, 1 nm release, 100 cycles, 30 mismatch seeds at tt and ss_cold (review run, row start_from_rest) | 59 of 60 samples grow 23 to 82 times in 100 cycles. The miss is tt sample 17 (growth 0.85, the bare ring-down): its operating point fell back to ngspice's transient one, the only sample of the 60 where it did. The same seed in a scratch run whose operating point converged grew 23 times. At commit eb063c6, before the limiter's interstage coupling, 56 of 60 missed | a listed miss (signoff/pending, startrest-tt-sample-17); the start itself is closed on the schematic in the 59 samples whose operating point converged |
| DR6 | CA input node held only by the pseudo-resistor | benches/ca_op.spice (CAO - VCM with gmin 1e-12 and 1e-15) and benches/ca_pr.spice (pseudo-resistance over +-0.55 V) at the five corners (review run) | CAO - VCM -2.2 to 0.2 mV; pseudo-resistance 2.54 to 45.8 GOhm | closed on the schematic; margins 6 % (ff_hot, low end) and 9 % (ss_cold, high end) |
| DR7 | TEST transitions disturb the CA | benches/testmode.spice: TEST 0 -> 1 -> 0 during oscillation (review run at tt) | cycles_back = 0: every period after TEST falls is within 30 ppm of the twin's; CAO - VCM exceeds its swing before TEST by 2.3 mV after the edges | closed at tt; the other corners are not run |
| DR8 | Two planted faults cannot fail their rows | [[fault]] r2_tenth and divider_low_tenth in the sign-off configuration, each a patch applied to a copy | r2_tenth fails spec:loop_phase (the plan named loop_gain; the limiter's gain of 3000 to 100000 keeps the loop gain over 20 dB, see docs/design-notes.md); divider_low_tenth fails spec:main_typical | closed for the two circuit faults; the layout fault waits for the drawn CA (signoff/pending) |
| DR9 | CI time has no room | the twin resonator in every transient bench; testgain as a block-level .ac; ripple floor and ripple in one run; each bench's time in the CI log | README, section "Sign-off", lists CI's time and each bench's | closed |
| DR10 | Large-signal phase allowance exceeded | freq bench prints lim_delay_rise_ns, lim_delay_fall_ns, act_rise_ns, act_fall_ns and act_skew_ns beside err_ppm | err_ppm -11.2 to -1.3 ppm at the five corners; limiter delay 48 to 65 ns (target 50 ns: missed at every corner on the rising edge, and at ss_cold, ss_hot and ff_cold on the falling one); ACT 10-90 % edges 50 to 112 ns (target 100 ns: missed at ss_cold rising); ACT centre skew -4 to 34 ns (target 30 ns: missed at ss_cold) (sign-off run, freq) | open: the frequency row holds with 19 ppm to spare, the plan's large-signal targets are missed by up to 30 % |
| DR11 | R2's distributed capacitance lumped by the kit model | benches/diff_ac.spice: R2 as one segment and as eight, phase at f0 (review run) | eight segments against one: 0.07 to 0.18 deg at f0 | closed |

## Second review of the plan (two cases)

| case | where | test or run | result | state |
|---|---|---|---|---|
| R2-1: ripple released at 1.5 um while the steady swing is smaller at ss_hot | ripple bench; the ripple budget | the ripple bench fits the corner's own steady swing from two 20-cycle releases (1.0 and 2.0 um) and releases its rippled run there (benches/ripple.spice); the budget of v_r is taken at 1.0 um in docs/design-notes.md | fixed in the bench; the row itself is still missed (DR4) | fixed |
| R2-2: a stopped oscillator keeps the previous run's done and pass | self-test counter, its protocol and its logic bench | the counter is not built; its protocol (rst_n pulsed low before every window; done still low a stated timeout after the window's end is a failure) and the case (a good run, then a run with CLK stopped) stand in signoff/pending under the counter's key | not built yet | open (signoff/pending) |
