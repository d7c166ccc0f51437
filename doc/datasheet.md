# Viotick datasheet

Viotick sustains a 32.768 kHz MEMS resonator and gives you its clock. It is an analog IP in
SKY130 (sky130A, 1.8 V devices) for one 1.62 to 1.98 V supply at -40 to 85 C, with no trim. You
connect the resonator's sense electrode to SENSE and its actuation electrode to ACT, bias the
rotor, and take CLK. The loop holds the frequency within 30 ppm of the resonator's own f0 and
sets the proof mass's swing to 1.0 to 2.0 um. A TEST pin opens the loop so that a tester can
measure the charge amplifier's gain, and a small counter (rtl/vt_selftest.sv) checks CLK's
frequency against the tester's window.

Every figure below names the run that made it and its netlist: "extracted" means the transistor
netlists with vt_ca extracted from its layout and estimated wire loads between the blocks;
"schematic" means transistor schematics; "model" means the Verilog-A model.

## How it works

The sense electrode's motional current enters the charge amplifier vt_ca, a two-stage Miller OTA
with 200 fF of MIM feedback and a tracking MOS pseudo-resistor. Its output CAO leads the current
by 90 degrees. The differentiator vt_diff takes 90 degrees back, exactly at f0, by a MIM fraction
of CAO on its + input, so the chain holds its 360 degrees without trim. The limiter vt_lim squares
the signal, the divider vt_degain scales it to 0.41 of VDD, and the follower vt_buf drives ACT.
The swing follows from ACT's square and the resonator's Q, not from the chain's gain. The
charge amplifier, the differentiator, the bias and the limiter's gain stages run from VA, an RC
filtered copy of VDD (vt_rail). vt_por holds the part in reset until VDD has passed its release
level, 1.47 to 1.51 V over the corners and 30 seeds at tt (review runs vrel and vrel_mc,
schematic), and has stopped rising; it fires again below 1.38 to 1.42 V, so a brown-out resets
the part (see Power-on).

CLK leaves the loop through a glitch filter: an RC of about 1 us into a Schmitt trigger. The
limiter can toggle more than once at a crossing under its own input noise, and the filter passes
each edge once, about 1.4 us after the limiter's (chatter bench, scratch run at tt, extracted).

## Pins

| pin | direction | what |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| SENSE | analog in | sense electrode (0.3 pF to the rotor); held at VCM, about VDD/2 |
| ACT | analog out | actuation electrode (0.3 pF to the rotor); a square of 0.41 VDD p-p |
| TONE | analog in | the tester's tone, centred on VCM, through the on-chip 200 fF CT in TEST |
| TEST | digital in | high: the loop opens at SENSE, TONE drives the charge amplifier; low: normal |
| CLK | digital out | the oscillator's clock, rail to rail on a filtered copy of VDD, for the counter's load of about 20 fF |

The self-test counter, rtl/vt_selftest.sv, is clocked by CLK:

| port | direction | what |
|---|---|---|
| clk | in | CLK |
| rst_n | in | asynchronous reset, active low; released on the second clk edge |
| window | in | the tester's reference window, asynchronous to clk |
| expected[15:0] | in | the count the tester expects |
| count[15:0] | out | CLK rising edges counted inside the window; holds at 65535 |
| done | out | rises within 3 clk periods after the window closes |
| pass | out | with done: the count is within 1 of expected |

## Operating conditions

| quantity | min | typical | max |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| resonator f0 | | 32.768 kHz | |
| resonator Q | 1830 (85 C) | 2000 (27 C) | 2269 (-40 C) |
| motional mass, transduction | | 0.8 ug, 51 nN/V | |
| rotor bias | | 5 V (from your board) | |
| sense and actuation electrodes | | 0.3 pF each | |
| TONE with TEST low | VSS | any level | VDD |
| TONE's amplitude at f0 with TEST high, centred on VCM | 0.1 V | | 0.3 V |

## Electrical characteristics

All figures come from the sign-off run `signoff run signoff/viotick.toml` in CI's run on a
clean clone of commit 82282db: min and max over the five corners (ss_cold, ss_hot at 1.62 V and
the high R and C corners; ff_cold, ff_hot at 1.98 V and the low ones; -40 and 85 C), typical at
tt, 1.8 V, 27 C. "Extracted" is the transistor netlists with vt_ca extracted from its layout.

| quantity | min | typical | max | limit | bench, netlist |
|---|---|---|---|---|---|
| frequency error against f0, 200 cycles | -4.5 ppm | +2.0 ppm | +11.6 ppm | within +-30 ppm | freq, extracted |
| proof-mass swing x_ss | 1.15 um | 1.40 um | 1.74 um | 1.0 to 2.0 um | envelope, extracted |
| start-up from 0.2 to 0.45 um | 127 cycles | 149 cycles | 178 cycles | <= 300 cycles | startup, extracted |
| start from a 10 us supply ramp, 1 nm to 10 nm, 30 samples at tt | 1.58 ms | 1.89 ms | 2.05 ms | <= 5 ms (project) | poweron, extracted |
| start from a 10 ms supply ramp, after its end | 0.56 ms | 0.80 ms | 1.74 ms | <= 5 ms (project) | poweron_slow, extracted |
| supply power, oscillating | | 51.9 uW | | <= 60 uW | power, extracted |
| loop gain at f0, Rm 34.6 MOhm | 40.4 dB | 45.5 dB | 48.3 dB | >= 20 dB | loopgain, extracted |
| loop phase at f0, from 360 deg | -1.37 deg | +0.30 deg | +2.29 deg | within +-3 deg | loopgain, extracted |
| loop phase, 30 mismatch samples a corner (148 of 150) | -1.74 deg | | +2.50 deg | within +-3 deg (project) | loopgain, extracted |
| TEST-mode gain, 30 mismatch samples a corner | 0.990 | | 0.998 | 0.92 to 1.08 | testgain, extracted |
| period deviation under 100 mV p-p, 1 MHz on VDD | 15.8 ns | 31.6 ns | 31.6 ns | <= 50 ns | ripple, extracted |
| VCM in operation against rest | -0.90 mV | -0.07 mV | -0.01 mV | within +-2 mV (project) | freq, extracted |
| charge amplifier's phase margin | 76.8 deg | 77.8 deg | 79.4 deg | >= 45 deg | stab_ca, schematic |
| differentiator's phase margin | 55.4 deg | 55.8 deg | 56.2 deg | >= 45 deg | stab_diff, extracted |
| bias on after the supply ramp | 0 us | 0 us | 0 us | <= 100 us | biasup, schematic |
| noise at DO, f0/10 to the limiter's bandwidth | 6.9 mV rms | 8.7 mV rms | 10.7 mV rms | | noise, extracted (.noise) |
| period jitter at 1.0 um, estimate | 246 ns | 324 ns | 430 ns | stretch <= 50 ns | noise, extracted (.noise) |
| extra CLK edges under DO's noise, 17 cycles | 0 | 0 | 0 | 0 (project) | chatter, extracted |
| model's x_ss against the transistors' | -1.32 % | +0.24 % | +2.29 % | within +-10 % | model, model |
| model's start from 1 pm to 90 % of its swing | 41.9 ms | 45.6 ms | 52.0 ms | stretch <= 100 ms | model, model |

The frequency error is taken against a twin of the bench resonator in the same run, so the
simulator's warp cancels. Power is at tt only, as the specification sets it. The mismatch rows
use fixed seeds. Noise and jitter are estimates from .noise at the opened loop's operating point.

The self-test counter, from the same run:

| quantity | figure | limit | bench |
|---|---|---|---|
| failed checks on the model's CLK and in the protocol cases | 0 | 0 | logic |
| unknown output bits after reset | 0 | 0 | logic_reset |
| routing DRC and antenna violations | 0 | 0 | flow |
| worst setup slack, slow and fast corners, 5 % derate | 304.7 ns | >= 0 | flow |
| worst hold slack | 0.115 ns | >= 0 | flow |

The flow uses the kit's sky130_fd_sc_hd libraries at ss, 100 C, 1.60 V and ff, -40 C, 1.95 V:
the kit has no fast library at 1.98 V. The worst setup path is the 1 % bound on the
asynchronous window and reset inputs; register to register the slack is about 30 us.

## Power-on

You need no reset pin. vt_por watches VDD itself: RST stays high while VDD is below its release
level V_REL and while VDD still rises, so the chip starts from its settled levels after ramps of
10 us to 10 ms and longer. A second, filtered divider tells whether VDD still rises; a supply
that rises slower than about 25 ms to 1.98 V is released about 1.2 ms after it passes V_REL.

| quantity | min | typical | max | bench, netlist |
|---|---|---|---|---|
| release level V_REL, ramp of 40 V/s | 1.483 V (ff_cold) | 1.497 V | 1.504 V (ss_hot) | vrel, schematic (review bench, five corners) |
| V_REL, seeds at tt, ramp of 40 V/s | 1.475 V | sigma 9.2 mV | 1.514 V | vrel, schematic (review bench, 30 seeds) |
| re-fire level | 1.394 V (ff_hot) | 1.404 V | 1.408 V (ss_cold) | vrel, schematic (review bench, five corners) |
| hysteresis h | 80 mV (ff_cold) | 93 mV | 105 mV (ss_hot) | vrel, schematic (review bench, five corners) |
| vt_por's current | | 0.72 uA | 0.98 uA (ff_hot) | vrel, schematic (review bench, tt and ff_hot) |

On a supply that stalls under V_REL (plateaus of 5 ms at 1.2, 1.3 and 1.4 V, and one 20 mV under
the re-fire level approached from above), LOK does not move and RST holds; from VDD = 0.1 V up
LOK reads low until VDD passes V_REL. The sign-off run's power-on rows, from the whole chip, are
in the README.

## Using TEST mode

Drive TEST high to open the loop. SENSE is parked at VCM, and TONE reaches the charge amplifier's
input through CT (200 fF, like CF), so CAO carries the tone at a gain of CT/CF. The TEST gain row
holds that gain within 0.92 to 1.08 in every mismatch sample. The chain keeps running to ACT and
CLK. When TEST falls, the loop closes again and the oscillation returns within a few tens of
cycles.

While TEST is low you may leave TONE at any level from VSS to VDD, or tie it to either rail: the
switch that joins TONE to CT is then off, and no low-threshold device sits in that path. The tone
bench holds VCM within 2 mV of its rest with TONE tied to VSS and to VDD at the fast, hot corner.
With TEST high, apply a tone of 0.1 to 0.3 V amplitude at f0, centred on VCM. The resonator
stays connected and ACT keeps driving it, and its motional current reaches VCM through the switch
that parks SENSE, so a much smaller tone can read the gain outside 0.92 to 1.08.

## Checking the frequency with the counter

1. Pulse rst_n low, then wait at least 4 CLK periods.
2. Raise window for your reference time T, and set expected to f0 T.
3. Read done and pass 4 CLK periods after window falls. pass high means the count was within 1
   of expected.
4. If done is still low 4 CLK periods after the window closes, count it as a failure. A stopped
   oscillator gives no CLK, so done stays low after the reset and no earlier pass survives.

Pulse rst_n again before every window. A window already open at reset, or reopened without a
reset, is not counted. With the 1-count tolerance, a window of T seconds resolves a frequency
error of 1/(f0 T): about 30 ppm at 1 s.

## Layout

The charge amplifier vt_ca is drawn (layout/vt_ca.tcl), 149.1 x 158.7 um (23,669 um2). Its input
pair is common-centroid with dummies, its mirror is interdigitated, and CF and CT are four 5 x 5 um
MIM units each in one common-centroid array inside a dummy ring. The other blocks are schematics.
The analog rail's decoupling, about 820 pF of stacked MOS and MIM, is the largest area of the IP
(about 0.08 mm2).

![vt_ca layout](img/vt_ca_layout.png)

## Curves

`make plots` draws these from the sign-off run's benches at tt and its values for the corners.

![Start-up at tt](img/startup_tt.png)

Start-up: the displacement after release at 0.2 um, with its cycle peaks (startup bench).

![Envelopes at tt](img/envelope_tt.png)

The two envelopes: after release at 1.0 um the swing grows, after release at 2.0 um it shrinks,
toward x_ss between them (envelope bench).

![Period deviation under the ripple](img/ripple_tt.png)

Each period of CLK, 10 cycles clean and then 50 under the 100 mV, 1 MHz square (ripple bench).

![Swing and frequency error at the corners](img/corners.png)

x_ss and the frequency error at the five corners, with their limits (envelope and freq benches).

![Loop gain and phase](img/loopgain_tt.png)

The opened loop's gain and phase error around f0 with Rm at 34.6 MOhm (loopgain bench).

![Noise at the limiter's input](img/noise_tt.png)

The noise density at DO, an estimate from .noise (noise bench).

## Limits not yet met

These rows are open. Each stays in signoff/pending with its best figure until it is met.

| item | best figure | what is being done |
|---|---|---|
| loop gain and phase, 30 mismatch samples a corner | 148 of 150 samples meet both; ss_cold sample 14 lands on a railed state and ff_cold sample 4 has no operating point (sign-off run) | a released-state guess for the limiter's T and the pseudo-resistors' middle nodes |
| LO and ACT toggle more than once at a crossing under noise | CLK is clean; LO rises 27 (tt) to 35 (ff_cold) times more than once in 17 cycles (chatter) | the quiet chain, the next stage of work |
| recovery after a brown-out at ff_hot | RST fires and the oscillation never stops, but the envelope regrows 1.25 nm/ms near its x_ss and misses the bench's 10 nm within 5 ms; tt 1.47 ms (review bench brownout) | a regrowth figure that suits a swing near x_ss |
| re-centring of CAO and of the output inverter after a supply step | CAO's mean 276 mV off VCM, back over 4 to 6 ms (supplystep, scratch run at tt, earlier circuit) | a filtered DC path from CAO to INN |
| supply transfer to DO at 0.1 MHz (budget 6 mV/V) | 4.9 to 6.4 mV/V at tt, ss_cold and ff_hot (psrr, scratch, before vt_ca's switch change) | the rail's R C |

The specification's period jitter has no limit; the estimate above is large, and it comes from
the same noise as LO's bursts.
