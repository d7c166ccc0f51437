# Viotick

Viotick is a 32.768 kHz sustaining circuit for a MEMS resonator, in SKY130 (sky130A, 1.8 V
devices). It is the sleep and housekeeping clock of an optical-link transceiver. It runs on one
1.62 to 1.98 V supply beside switching SerDes logic, at -40 to 85 C, untrimmed. It holds its
frequency within 30 ppm of the resonator's own f0 and sets a proof-mass swing of 1.0 to 2.0 um.

The circuits are hand-written SPICE, one leaf block to a file in spice/. The benches are plain
ngspice decks in benches/. The measurement code is Python in meas/, with pytest tests in tests/.
A Verilog-A model (model/viotick.va) takes its parameters from the block benches at each corner.
The self-test counter is synthesisable SystemVerilog (rtl/vt_selftest.sv), routed by the kit's
OpenROAD flow (flow/). doc/datasheet.md is the datasheet.
The sign-off configurations are in signoff/. The charge amplifier vt_ca is drawn in Magic from
the kit's device generators (layout/vt_ca.tcl) and the chip benches simulate its extracted
netlist. The other blocks are transistor schematics with estimated wire loads.

## Block diagram

```
          rotor 5 V (bench)
   +--------------------------------------------------------------------------------+
   |  MEMS resonator: Rm (31.7 MOhm at 27 C, Q = 2000), Lm 307.6 kH, Cm 76.7 aF       |
   |  sense electrode 0.3 pF                                 actuation electrode 0.3 pF|
   +----+--------------------------------------------------------------------+-------+
        | SENSE                                                               ^ ACT
   +----v-----------------------------+                                       |
   | vt_ca (drawn): charge amplifier   |   TONE, TEST (tester)                 |
   |  two-stage Miller OTA, PMOS lvt    |<--- CT 200 fF, TEST gates             |
   |  CF 200 fF MIM || tracking         |                                       |
   |  pseudo-resistor (2.6-45 GOhm)     |                                 +-----+------+
   +----+------------------------------+                                 | vt_buf:     |
        | CAO = VCM - Q/CF   (+90 deg from the motional current)         | PMOS source |
   +----v------------------------------+                                 | follower    |
   | vt_diff: inverting differentiator  |                                 +-----^------+
   |  R1 C1 pole at 26 f0 (stable),     |                                       | DG
   |  R2 in 8 segments, the chain's lag |                                 +-----+------+
   |  cancelled at f0 by a MIM fraction |                                 | vt_degain: |
   |  a = 1/19 of CAO on the + input    |                                 | res_high_po|
   +----+------------------------------+                                 | LO x 0.43  |
        | DO   (-90 deg)                                                 +-----^------+
   +----v------------------------------+                                       | LO (on VDD)
   | vt_lim: AC-coupled, self-biased    |---------------------------------------+
   |  limiter, 4 differential stages    |---> CLK (glitch filter on its own rail) -> rtl/vt_selftest.sv
   +------------------------------------+
   vt_rail: VDD -> 3.6 kOhm -> VA, 820 pF to VSS; VA feeds vt_bias, vt_ca, vt_diff, vt_lim's stages
   vt_bias: beta multiplier with start-up, 1 uA sinks to each block's IB, VCM = VA/2 through
   two RC poles
   vt_por: power-on reset (RST, RSTB) on VDD's level, a PNP's Vbe against delta-Vbe, released
   once VDD has stopped rising
```

The loop closes in phase: +90 deg in the charge amplifier, -90 deg in the differentiator, and
no phase in the limiter, divider and follower. The limiter makes ACT a square of p-p
G_ACT x VDD, with G_ACT = 0.41. That sets the steady swing x_ss = (Q eta / k)(2/pi) V_pp(ACT).

**The technique: an exact, supply-immune 90 degrees.** A differentiator that is stable lags at f0.
Its R1 C1 pole sits near 26 f0, where its feedback loop has 56 deg of margin, and that costs
2.2 deg at f0. vt_diff cancels this lag, and the rest of the chain's, at f0 with no trim. It feeds
the OTA's + input with VCM + a (CAO - VCM), where a comes from a ratio of MIM capacitors, sized
for the whole chain's lag at tt. So the chain keeps its 360 degrees over process and temperature.
Only the part of the lag that follows the R C product returns at the corners. The signal path is
quiet by construction. It runs from VA, a passively filtered copy of VDD that costs about 75 mV
of drop. Within it the path is VSS-referenced: PMOS input pairs in wells on their own common
source, NMOS second stages, bias lines decoupled to their own rail, and VCM filtered to VSS. The
architecture's section 5 explains the technique. doc/design-notes.md records where the design
departs from the plan.

**Power-on.** vt_por holds RST high until VDD has passed its release level V_REL and has
stopped rising. V_REL is a bandgap level divided from VDD, a PNP's Vbe against the PNPs' own
delta-Vbe: 1.483 to 1.504 V at the five corners and 1.475 to 1.514 V over 30 seeds at tt. A
second divider, filtered by about 0.34 ms, tells whether VDD still rises. After a 10 us ramp the
reset releases 1.2 to 1.5 ms after the ramp at tt (30 seeds), and 1.12 ms (ff_cold) to 1.72 ms
(ss_cold) after it over the five corners. After a 10 ms ramp it releases 0.17 ms (ff_cold) to
1.13 ms (ss_cold) after the ramp's end over the five corners, with VDD at its final value. RST
fires again when VDD falls below 1.394 to 1.408 V at the five corners (80 to 105 mV of
hysteresis), so a brown-out to 1.0 V for 50 us resets the part, while 100 mV of ripple at 1.62 V
does not. vt_por draws 0.50 to 0.98 uA. These figures come from the review runs vrel and vrel_mc of commit 7145f23 (vt_rail,
vt_bias and vt_por as schematics). While RST is high the charge amplifier's INN is tied to CAO,
every AC-coupled node of the differentiator and of the limiter's gain stages is tied to its
pseudo-resistor's far end, and the limiter's output inverter rests on its own trip point (input
tied to output). The output stage is released some 35 to 100 us after the chain and its input on
a slow ramp, so that it starts from its trip point whatever the chain's release left on O5. From
an unpowered chip the oscillation grows within about 2.5 ms of the ramp's end (Results).

## Results

Every figure below comes from the sign-off run `signoff run signoff/viotick.toml` in CI's run on a
clean clone of commit 82282db (2026-12-24, `.ci/run` with an empty HOME): transistor netlists with
estimated wire loads between the blocks, and vt_ca extracted from its layout. stab_ca simulates
vt_ca's schematic halves, because it breaks the loop inside the block. The model's rows come from
the Verilog-A model, whose parameters the same run took from the block benches. signoff's table
labels every row "schematic" because the other blocks have no layout. The limits are the
specification's; the rows after the stretch rows are the project's own. doc/datasheet.md gives
each figure's minimum, typical and maximum. The commits after 82282db change only the pending
list's text, the documents and the plots.

| row (limit) | bench | tt | worst corner or range |
|---|---|---|---|
| loop gain at f0, Rm 34.6 MOhm (>= 20 dB), extracted core | loopgain | 45.5 dB | 40.4 dB (ss_cold) to 48.3 dB (ff_cold) |
| loop phase at f0 (within +-3 deg of 360), extracted core | loopgain | +0.30 deg | -1.37 deg (ss_cold) to +2.29 deg (ff_hot) |
| frequency error, 200 cycles from 1.5 um (within +-30 ppm) | freq | +2.0 ppm | -4.5 ppm (ss_cold) to +11.6 ppm (ff_hot) |
| envelope grows from 1.0 um, 100 cycles (> 0) | envelope | +57.7 nm | +23.7 nm (ss_hot) to +96.5 nm (ff_cold) |
| envelope shrinks from 2.0 um, 100 cycles (< 0) | envelope | -88.2 nm | -134.5 nm (ss_hot) to -33.3 nm (ff_cold) |
| start-up 0.2 -> 0.45 um (<= 300 cycles) | startup | 149 cycles | 127 cycles (ff_cold) to 178 cycles (ss_hot) |
| period deviation under 100 mV 1 MHz ripple (<= 50 ns) | ripple | 31.6 ns | 15.8 ns (ss_hot) to 31.6 ns (tt) |
| TEST-mode gain at f0, 30 mismatch samples a corner (0.92 to 1.08), extracted core | testgain |  | 0.990 V/V (ff_hot sample 14) to 0.998 V/V (ss_cold sample 11), 150 runs |
| power at 1.8 V, 27 C (<= 60 uW) | power | 51.9 uW | (one run) |
| steady swing x_ss, typical (1.0 to 2.0 um) | envelope | 1.40 um | (one run) |
| steady swing x_ss (1.0 to 2.0 um) | envelope | 1.40 um | 1.15 um (ss_hot) to 1.74 um (ff_cold) |
| CA phase margin (>= 45 deg) | stab_ca | 77.8 deg | 76.8 deg (ss_hot) to 79.4 deg (ff_cold) |
| differentiator phase margin (>= 45 deg) | stab_diff | 55.8 deg | 55.4 deg (ss_hot) to 56.2 deg (ff_cold) |
| bias start-up after the ramp (<= 100 us) | biasup | 0 us | 0 us at every corner |
| model's x_ss against the transistors' (within +-10 %), model | model | +0.24 % | -1.32 % (ff_hot) to +2.29 % (ss_cold) |
| counter's bench on the model's CLK (0 failed checks) | logic | 0 | (one run) |
| counter's outputs after reset (0 unknown bits) | logic_reset | 0 | (one run) |
| routed counter: DRC and antenna violations (0) | flow | 0 | (one run) |
| routed counter: worst setup slack (>= 0) | flow | 304.7 ns | (one run) |
| routed counter: worst hold slack (>= 0) | flow | 0.115 ns | (one run) |
| stretch: period deviation under the ripple (<= 20 ns) | ripple | 31.6 ns | 15.8 ns (ss_hot) to 31.6 ns (tt); missed at tt, ss_cold and ff_cold (stretch) |
| stretch: model's start from 1 pm to 90 % (<= 100 ms), model | model | 45.6 ms | 41.9 ms (ff_hot) to 52.0 ms (ss_cold) |
| stretch: period jitter at 1.0 um, estimate from .noise (<= 50 ns) | noise | 324 ns | 246 ns (ss_cold) to 430 ns (ff_hot); missed (stretch) |
| loop gain, 30 mismatch samples a corner (>= 20 dB) | loopgain | | 37.9 dB (ss_cold sample 22) and more in 148 of 150; ss_cold sample 14 rejected by the released-state check, ff_cold sample 4 without an operating point (**no**, signoff/pending) |
| loop phase, 30 mismatch samples a corner (within +-3 deg) | loopgain | | -1.74 deg (ss_cold sample 24) to +2.50 deg (ff_hot sample 8) in 148 of 150; the same two samples (**no**, signoff/pending) |
| start from a 10 us ramp, 1 nm to 10 nm (<= 5 ms) | poweron | 1.89 ms | (one run) |
| the same, 30 mismatch samples at tt (<= 5 ms) | poweron |  | 1.58 ms (tt sample 15) to 2.05 ms (tt sample 12), 30 runs |
| start from a 10 ms ramp, after its end (<= 5 ms) | poweron_slow | 0.80 ms | 0.56 ms (ff_cold) to 1.74 ms (ss_cold) |
| reset's release level V_REL (1.45 to 1.55 V) | poweron_slow | 1.506 V | 1.492 V (ff_cold) to 1.515 V (ss_hot) |
| one CLK edge a cycle under DO's noise (0 extra in 17 cycles) | chatter | 0 | 0 edges at every corner |
| VCM at rest against VA/2 (within +-2 mV) | freq | -0.01 mV | -0.03 mV (ss_hot) to -0.01 mV (ff_cold) |
| VCM in operation against rest (within +-2 mV) | freq | -0.07 mV | -0.90 mV (ss_cold) to -0.01 mV (ff_hot) |
| VCM's p-p within a cycle (<= 2 mV) | freq | 0.50 mV | 0.50 mV (tt) to 0.52 mV (ss_cold) |
| LO's rising edges within a cycle (<= 1) | freq | 1 | 1 at every corner |
| TONE at VSS or VDD: VCM at rest (within +-2 mV), ff_hot | tone |  | -0.07 mV (ff_hot tonefrac=0) to -0.02 mV (ff_hot tonefrac=1) |
| TONE at VSS or VDD: VCM in operation (within +-2 mV), ff_hot | tone |  | -0.02 mV (ff_hot tonefrac=1) to -0.02 mV (ff_hot tonefrac=0) |
| TONE at VSS or VDD: VCM's p-p (<= 2 mV), ff_hot | tone |  | 0.51 mV (ff_hot tonefrac=1) to 0.51 mV (ff_hot tonefrac=0) |
| TONE at VSS or VDD: LO's edges a cycle (<= 1), ff_hot | tone |  | 1 edges (ff_hot tonefrac=0) to 1 edges (ff_hot tonefrac=0) |
| model's own x_ss, typical (1.0 to 2.0 um), model | model | 1.40 um | (one run) |

Beside the rows (same runs): the twin resonator reads -32.7 to -33.1 ppm against the analytic f0
at the 100 ns step, the trapezoidal rule's warp, which cancels in the frequency error. The
limiter's delay from DO's mean crossing to LO is -76 to +254 ns, and ACT's centre skew -294 to
-45 ns, against the plan's 50 ns and 30 ns; the frequency row holds with 18 ppm to spare. ACT's
10-90 % edges are 79 to 116 ns. During the 2.0 um release CAO - VCM stays within -0.52 to
+0.65 V. Under the ripple VA carries 9.6 to 13.9 mV p-p and DO 0.40 to 0.93 mV p-p, and CLK's
period holds to 3.3 to 21.2 ns p-p before the square comes. Every chip bench's operating point
is the released state (op_* figures in each run's log), and no run fell back to ngspice's
transient operating point, which the benches switch off. From a 10 ms supply ramp the reset
releases 0.17 to 1.13 ms after the ramp's end.

Noise, from .noise only (noise bench): DO carries 6.9 to 10.7 mV (8.7 mV at tt) rms from f0/10 to
the limiter's bandwidth, against a slope of 33.3 to 41.9 mV/us at 1.0 um. With that noise
injected (chatter bench), LO rises 5 (ss_cold) to 51 (ff_hot) times more than once a cycle in 17
or 18 cycles, while CLK, behind its glitch filter, rises once a cycle. LO's and ACT's bursts are
listed in signoff/pending. The implied period jitter, sqrt(2) times the noise over the slope, is
246 to 430 ns rms (324 ns at tt): an estimate, and a large one. Over a window of 1 s it moves the
counter's result by under 1 ppm.

The review runs of earlier stages (`make review`, runs/review-STEP.md) and the crossings
(`make crossings`, runs/crossings-results.md) were not run again on this circuit; doc/design_review.rst
names the scratch runs of this stage. Verdict of the sign-off run: its spec check reads 34 of 36
items, the two loop rows with mismatch failing in two samples; with them listed, signoff/viotick.toml
ends SIGNOFF OPEN.

![Start-up at tt](doc/img/startup_tt.png)

![Envelopes at tt](doc/img/envelope_tt.png)

`make plots` (meas/plots.py) draws these and the datasheet's other curves from a sign-off run
(the pictures here are from an earlier stage's run, named in their titles): the benches at tt and the corners' values, transistors with vt_ca extracted. The start-up
bench stops when the displacement first reaches 0.45 um.

### The drawn charge amplifier

![vt_ca layout](doc/img/vt_ca_layout.png)

vt_ca is 149.1 x 158.7 um (23,669 um2). layout/vt_ca.tcl places the kit's device generators in two
columns around a channel of vertical lines: the wide devices on the left, with CF and CT above
them as four 5 x 5 um MIM units each in one common-centroid array inside a ring of dummy units;
the small devices on the right, where S1, S3 and the reset across CF sit in one deep-nwell
island whose p-well is INN. The OTA's input pair is one 10-finger device in A B B A order with
a dummy at each end, and its mirror is interdigitated. INN runs on metal 5 over the array and is
kept away from CAO and the TEST lines; its extracted wiring is about 52 fF. `make gds` builds
build/gds/vt_ca.gds (never committed), and `make layout-png` draws the picture.
`signoff run signoff/vt_ca.toml` in the same CI run passes DRC in both of the kit's decks and LVS
(158 devices, 9 ports), extracts 1.5 pF of wiring, and meets the block's own TEST-gain row; the
planted via fault fails LVS there.

## Using it

You need python3 with its venv module, make, patch, ngspice (45), Magic, netgen, OpenVAF,
Icarus Verilog, Yosys, OpenROAD and `signoff` on the PATH, the kit under $PDK_ROOT, and
OpenROAD-flow-scripts under $FLOW_HOME. Everything else the commands install themselves.

    make demo      the oscillator at tt: frequency error, swing, power, and a start-up plot
                   (build/demo/startup.png)
    make check     the tests, vt_ca's GDS, then the sign-off of both configurations: CI's command
    make test      the measurement code's and the bench resonator's tests (pytest -v)
    make sim B=freq C=ss_hot   one bench at one corner while designing
    make gds       vt_ca's GDS from layout/vt_ca.tcl (build/gds/vt_ca.gds)
    make review    the design review's extra runs (runs/review.toml), outside CI, each step into
                   runs/review-STEP.md; STEPS="poweron headroom" runs some of them
    make crossings each block's shortest bench at the crossings of the specification's ranges
                   (runs/crossings-results.md)
    make deadcore  the bias start-up bench with the start-up device removed, beside the
                   unpatched block (runs/deadcore-results.md)
    make layout-png  the layout picture, doc/img/vt_ca_layout.png ($PYTHON_EXE, with klayout)
    make sim B=model C=ff_hot  the Verilog-A model against the transistors at one corner
    make sim B=logic  the counter on the model's clock in d_cosim, and its protocol cases
    make plots     the datasheet's plots from a sign-off run (RUN=build/signoff/viotick)
    make setup     the Python environment alone

Every command but `make deadcore`, `make gds` and `make layout-png` first runs `make setup`. It makes a Python virtual environment
in .venv in the work tree (`python3 -m venv`) and installs numpy, scipy, pytest and matplotlib
into it from PyPI, as requirements.txt lists them. Nothing is installed outside the work tree.
Later runs install again only when requirements.txt changes, and you can delete .venv to start
afresh. Set PYTHON to make the environment with another interpreter, as in
`make setup PYTHON=python3.11`.

The commands run pytest, `signoff` and the measurement code with .venv/bin first on the PATH. The
sign-off's post-processing (`python3 -m meas.post`) therefore runs in that environment too.

`.ci/run` installs make and patch with apt-get, and python3-venv where the system Python cannot
make an environment. It prints the open items in signoff/pending, then runs `make check`.

## Benches

Each chip bench sustains the bench resonator with the whole chip (viotick, every block as
transistors). The resonator is released at zero displacement with full velocity, so
x = x0 sin(w0 t) from the first cycle. The supply comes through 1 Ohm, TEST and TONE through the
tester's 1 kOhm each (TEST low, TONE at VCM's level, unless the bench says otherwise), and CLK
carries the counter's 20 fF. Every transient uses trapezoidal integration with a 100 ns maximum
step (50 ns in the ripple bench's rippled run, 500 ns in the power-on benches, whose growth
figure reads no period) and the sign-off's reltol of 1e-4. Where a figure comes from meas.post, the deck writes a
waveform table and `python3 -m meas.post BENCH` prints the figures.

| bench | run | figures printed |
|---|---|---|
| freq | release at 1.5 um, 200 cycles, with the twin | err_ppm (against the twin), twin_err_ppm (twin against f0), cycles, do_offset_mv, over the last 20 cycles lim_delay_rise_ns, lim_delay_fall_ns, act_rise_ns, act_fall_ns (10-90 %), act_skew_ns, and over the last 100 cycles vcm_offset_mv (VCM's mean against its value at rest), vcm_pp_mv (its largest p-p within a cycle), lo_rises_max (the most rising edges of LO within a cycle) (meas.post) |
| tone | as freq, 110 cycles, with TONE tied to VSS (tonefrac 0) or to VDD (tonefrac 1) through 1 kOhm while TEST is low; ff_hot | vcm_offset_mv, vcm_pp_mv, lo_rises_max over the last 100 cycles (meas.post) |
| envelope | release at 1.0 um, then at 2.0 um, 100 cycles each | dx_1um_nm, dx_2um_nm (change over 100 cycles), xss_um, and over the 2.0 um run cao_min_v, cao_max_v, caovcm_min_v, caovcm_max_v, do_min_v, do_max_v (meas.post) |
| startup | release at 0.2 um, until 0.45 um or 320 cycles | cycles (from the release to 0.45 um), and startup.txt for the plot |
| power | release at 1.5 um, 0.8 ms, supply current averaged from CLK's 5th to 25th rising edge | p_uw |
| startrest | release at 1 nm, 100 cycles, with 30 mismatch seeds at tt and ss_cold in the review run | pk_first_nm, pk_last_nm (half the peak-to-peak in cycles 2 to 4 and 97 to 100), growth (their ratio) |
| testmode | release at 1.5 um with the twin, TEST high in cycles 10 to 20, with a 0.1 V tone at f0 on VCM's level, then 40 cycles | cycles_back (cycles after TEST falls until every period is within 30 ppm of the twin's), cao_step_mv (meas.post) |
| biasup | vt_bias alone on a 10 us and on a 1 ms supply ramp from 0 V, 2 ms, PMOS diode loads | ib_fast_ua, ib_slow_ua (final current, 1 ms after the slow ramp), t_fast_from_ramp_end_us, t_slow_from_ramp_end_us, t_us (the worse) |
| poweron | VDD ramped from 0 in 10 us, resonator at 1 nm, until 10 nm or 6 ms; no operating point is solved | t_release_us (RSTB's release after the ramp), grew (1 when 10 nm was reached), t_grow_ms (from the ramp's end to 10 nm; 6 when never reached) |
| poweron_slow | VDD ramped from 0 in 10 ms, resonator at 1 nm, until 10 nm or 6 ms after the ramp | vrel_v (VDD where vt_por's level detector trips), vdd_release_v and t_release_ms (RSTB's release against the ramp's end), caovcm_rel_mv, inv_off_rel_mv, caovcm_end_mv, inv_off_end_mv (CAO - VCM and I5 - VMF at the release and at the ramp's end), grew, t_grow_ms (from the ramp's end) |
| vrel (review) | vt_rail, vt_bias and vt_por alone: slow ramps up and down, 10 us and 10 ms ramps, a brown-out, the ripple square and a dead bias | vrel_rise_v, vrel_fall_v, hyst_mv, t_release_fast_us, t_release_slow_us, bo_fired, ripple_fired, dead_released, the detector's current |
| brownout (review) | running from 1.4 um, VDD falls to 1.0 V for 50 us with 1 us edges and returns; 8 ms | rst_fired, vdd_min_v, x_dip_um, x_low_um, x_end_um, t_regrow_ms (from the dip's end to the envelope's lowest cycle; 0 when it never fell 10 nm) (meas.post) |
| supplystep (review) | running from 1.4 um, VDD steps 1.62 -> 1.98 -> 1.62 V with 10 us edges | cao_shift_mv, t_cao_ms, inv_shift_mv, t_inv_ms (each cycle mean's shift after a step and the time until it is back within 50 mV) (meas.post) |
| release_x (review) | released at 2.0 um with zero velocity, 12 ms, then at zero displacement with full velocity | caovcm_min_v, caovcm_max_v, t_linear_us (CAO back within +-0.55 V of VCM), dx_100_nm (envelope change over the 100 cycles after), dx_2um_nm (the velocity release's) (meas.post) |
| ripple | releases at 1.0 and 2.0 um (20 cycles each) fit the corner's own x_ss; released there, 10 cycles clean, then 50 cycles with a 100 mV p-p 1 MHz square (5 ns edges) on VDD through 1 Ohm | dper_pp_ns (p-p of the rising-CLK periods under the square), dper_floor_ns (clean), and each node's p-p residual about its cycle's 7-harmonic fit, rippled and clean: rip_va_uv, rip_vcm_uv, rip_cao_uv, rip_do_uv, rip_lim_uv (meas.post) |
| loopgain | .ac at f0, the loop cut at ACT: the bench drives the resonator (Rm 34.6 MOhm) and the follower drives a replica electrode | gain_db, phase_err_deg, and each block's gain and phase at f0 (ca_, dif_, lim_, act_) |
| psrr | .ac with 1 V on VDD through 1 Ohm, the loop cut as in loopgain | va_v, va_drop_mv, and at 1 and 10 MHz the transfer to VA (V/V), VCM, CAO - VCM, DO - VCM and the limiter's X - Y (mV/V) |
| testgain | .ac on vt_ca in TEST, tone through 1 kOhm, CAO loaded by the real differentiator | gain_vv, gain_ph_deg |
| stab_ca, stab_diff | .ac, the OTA's loop broken by double injection with its real loads | pm_deg, ugf_hz (and gbw_hz, t_f0_db) |
| headroom | the chip at rest, operating point | each OTA device's vds - vdsat in mV, hr_min_mv, va_v, vcm_v, vcm_from_centre_mv (VCM against VA/2), room_low_v, room_high_v (VCM to 0.15 V and to VA - 0.15 V) |
| noise | .noise and .ac with the loop cut as in loopgain, Rm's noise as a real 34.6 MOhm | a_do_mv and slope_mv_per_us (DO at 1.0 um), lim_gain, f_lim_hz (the limiter's 3 dB band), vn_f0_nv (spot noise at DO, f0), vn_f0_rm_nv (Rm's share), vn_do_uv (rms from f0/10 to f_lim), jitter_ps (period jitter sqrt(2) vn / slope), vn_rate_mv_per_us (the noise's rms rate), and noise.txt for the plot; estimates from .noise |
| chatter | release at 1.0 um, 20 cycles, with DO's .noise rms from 10 f0 to 10 MHz injected as a seeded random current at the differentiator's summing node | vn_do_mv, inoise_na, cycles, clk_extra_edges and lo_extra_edges (rising edges beyond one a cycle), do_noise_mv (the noise the run carried at DO) (meas.post) |
| model | command: block decks at the corner give the Verilog-A model's parameters; the transistors' and the model's releases at 1.0 and 2.0 um (20 cycles each), and the model from 1 pm | xss_tr_um, xss_model_um, xss_err_pct, t90_ms, and each parameter (meas/model.py) |
| logic | command, tt: the model's CLK into the counter in ngspice's d_cosim (Icarus): windows of 64 periods with expected exact, +-1 and +-2, a good run then a stopped clock; then the protocol cases in Icarus alone | model_clock_hz, cosim_failures, protocol_failures, failures (meas/logic.py) |
| logic_reset | command: Icarus, every output after reset with the inputs at 0, 1, X and Z | unknown_bits (tb/icarus.sh) |
| flow | command: the kit's OpenROAD flow on sky130hd, slow and fast corners with a 5 % derate | violations (routing DRC and antenna), setup_slack_ns, hold_slack_ns (flow/run.sh) |

Every chip bench that solves an operating point includes benches/released.spice. Its nodesets
guess the released chip. It solves the operating point with ngspice's transient fallback switched
off, so a point that Newton's method (with gmin and source stepping) does not find is an error,
and it solves it a second time from there, as each analysis after it does. Its check prints the
state of that second point: op_ca_mv (CAO - VCM), op_rstb
(RSTB over VA), op_lok and op_set (vt_por's level and rise detectors over VDD), op_lo (LO over
VDD, the output inverter at its trip), op_i5_mv (I5 - VMF), op_st1_mv and op_st4_mv (the first and
last gain stages' outputs), vcm_rest_mv (VCM at rest against VA/2), and released. Only where
RSTB, LOK and SET are above 0.9 of their rails, LO lies within 0.25 to 0.75 of VDD, I5 within
20 mV of VMF, CAO within 50 mV of VCM and neither stage's output is more than 150 mV off
balance does the bench run its
analysis. A chip held in reset or a latched stage prints no figure, and its rows fail.

The block benches (diff_ac, ca_op, ca_pr, lim_ac, lim_tran) print their figures by name; the
review configuration runs them. stab_ca breaks vt_ca's loop inside the block, so it simulates
vt_ca's schematic halves. headroom reads the OTA devices by name, so it runs on the schematic.
Every other bench that holds vt_ca simulates its extracted layout.

envelope takes the steady swing from its two runs. With the limiter saturated the envelope obeys
dA/dn = (pi/Q)(x_ss - A), so each run's slope gives one point of that line and x_ss is where it
crosses zero. freq and testmode compare the oscillator with the twin, the same resonator ringing
down alone with the same numerics, which cancels the integrator's frequency warping.

biasup counts from the end of each ramp until the CA's bias current reaches 90 % of its final
value, and 0 when it is there before the ramp ends. A final current outside 0.5 to 2 uA (half to
twice the nominal 1 uA) reads as the whole run after the ramp, 1990 us or 1000 us, so a core that
never starts fails the row.

The bench resonator (benches/resonator.spice) is a Butterworth-Van Dyke two-port with ports ACT,
SENSE, ROT and XM. v(XM) is the displacement in um. Its parameters are x0 (the release swing in
m), rmscale (multiplies Rm) and rmfix (Rm in Ohm, or 0 to follow the run's temperature). Cm is a
capacitance multiplier, so no node of the motional branch carries hundreds of volts for a
simulator's node shunt to load. The
electrodes are 0.3 pF each to the rotor, which the benches bias at 5 V. vt_twin XM is the twin.

## Sign-off

The project needs `signoff`, the tested sign-off command, on the PATH, and ngspice (45). The
command's last line is its verdict:

- **SIGNOFF PASS**: only this is signed off.
- **SIGNOFF OPEN**: everything that failed stands in signoff/pending.
- **SIGNOFF FAIL**: something that failed is not on the pending list.

signoff/pending lists every row not met yet, with its best figure and reason, and the review
runs' listed misses. Every part of the specification is built, and so is the design review's
displacement release beside the velocity release (DR1, review bench release_x).

`make check` signs off two configurations. signoff/viotick.toml holds the locked rows, the
project's own rows (the loop's gain and phase in 30 mismatch samples at every corner, the start
from a supply ramp at tt, one CLK edge a cycle under DO's noise at every corner, and the model's
own swing at tt) and five planted faults, each a patch in tests/faults/: R2 at a tenth (fails
the loop phase), the divider's lower resistor at a tenth (fails the typical swing, and again
through the model, the model's swing), the counter's pass window widened to +-2 (fails the logic
bench), and vt_bias's start-up device left out (fails the bias start-up).
signoff/vt_ca.toml signs off the drawn charge amplifier alone (kind analog): DRC in both of the
kit's decks, LVS, the extracted netlist, one row from benches/ca_block.spice, and the planted
layout fault, one CF unit's via left out.

Time (design review DR9, N2, R5-11): CI's run on a clean clone of commit 82282db took about
31 minutes for `.ci/run` on this machine's 8 cores: 1323 s for the chip's benches, 339 s for its
five planted faults, and about two minutes for the environment, the tests, vt_ca's GDS and its
configuration. The chip's benches used about 158 CPU-minutes; the 36 power-on runs, at a 500 ns
step and ending at 10 nm, used 9.2 of them. Each bench's runs, as the longest single run (and the
sum over its corners and samples):

| bench | runs | longest run | sum of runs |
|---|---|---|---|
| freq | 5 | 368 s (tt) | 1762 s |
| envelope | 5 | 355 s (tt) | 1685 s |
| ripple | 5 | 337 s (ff_cold) | 1650 s |
| startup | 5 | 263 s (ss_hot) | 1239 s |
| loopgain | 155 | 13 s (ff_cold sample 18) | 1080 s |
| chatter | 5 | 153 s (ff_cold) | 719 s |
| tone | 2 | 194 s (ff_hot, TONE at VDD) | 387 s |
| poweron | 31 | 13 s (tt sample 28) | 342 s |
| poweron_slow | 5 | 44 s (ss_cold) | 207 s |
| testgain | 150 | 1 s | 127 s |
| noise | 5 | 29 s (ff_cold) | 106 s |
| biasup | 5 | 18 s (ff_hot) | 85 s |
| power | 1 | 51 s | 51 s |
| stab_diff, stab_ca | 5 each | 2 s | 11 s |

The model, logic and flow commands are not in this table. The times are the spans from each run
folder's command file to its last file (build/signoff/viotick/spec/BENCH/CORNER); signoff runs
them side by side on the 8 cores.

The clean-clone CI run's own times are in its log (`== CI time`).

## Files

| path | what |
|---|---|
| spice/vt_rail.spice, vt_bias.spice, vt_por.spice, vt_ca.spice, vt_diff.spice, vt_lim.spice, vt_degain.spice, vt_buf.spice | the leaf blocks |
| benches/released.spice | the released, running chip's first guesses, included by the .ac and .noise benches |
| layout/vt_ca.tcl, layout/build.sh, layout/png.py | vt_ca's Magic script, its build (build/gds/vt_ca.gds, never committed), and the layout picture |
| spice/viotick.spice | the top level, with estimated wire loads |
| benches/resonator.spice | the bench resonator and its twin, for the frequency reference |
| benches/*.spice | one deck for each locked bench, plus the review decks |
| meas/osc.py, meas/post.py, meas/plots.py | measurements on the benches' waveform tables, and the datasheet's plots |
| tests/ | pytest tests of the measurement code and the twin resonator; tests/faults/ holds the planted faults and the dead-core patch |
| signoff/ | the locked limits (copied unchanged), viotick.toml (the chip, kind models), vt_ca.toml with vt_ca.limits.toml (the drawn charge amplifier, kind analog), the pending list |
| runs/ | the review and crossings configurations, their scripts and the dead-core script, with their recorded results |
| requirements.txt | the Python packages that `make setup` installs into .venv |
| model/viotick.va, model/*.spice | the Verilog-A model and the decks that the model bench runs |
| meas/model.py, meas/logic.py | the model bench and the counter's bench around the model |
| rtl/vt_selftest.sv, tb/, flow/ | the self-test counter, its Icarus benches and d_cosim top, and its flow script |
| doc/datasheet.md | the datasheet |
| doc/design-notes.md, doc/design_review.rst | departures from the plan and design failures; the review table |

## References

- "Harmonic Oscillator Design", an exercise on a MEMS charge-amplifier oscillator (Politecnico di
  Milano, 2023): the chain's sizing equations.
- "MEMS-Based Oscillators", M.Sc. thesis, Ain Shams University, 2011: sustaining amplifiers,
  limiting stages, trimming across corners.
