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
filtered copy of VDD (vt_rail). vt_bias holds a power-on reset for about 145 us after the supply
comes up, so the part starts from a supply ramp.

CLK leaves the loop through a glitch filter: an RC of about 1 us into a Schmitt trigger. The
limiter can toggle more than once at a crossing under its own input noise, and the filter passes
each edge once, about 1.4 us after the limiter's.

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

## Electrical characteristics

@TABLE@

## Using TEST mode

Drive TEST high to open the loop. SENSE is parked at VCM, and TONE reaches the charge amplifier's
input through CT (200 fF, like CF), so CAO carries the tone at a gain of CT/CF. The TEST gain row
holds that gain within 0.92 to 1.08 in every mismatch sample. The chain keeps running to ACT and
CLK. When TEST falls, the loop closes again and the oscillation returns within a few tens of
cycles.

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

The charge amplifier vt_ca is drawn (layout/vt_ca.tcl), 147.2 x 135.9 um (19,988 um2). Its input
pair is common-centroid with dummies, its mirror is interdigitated, and CF and CT are four 5 x 5 um
MIM units each in one common-centroid array inside a dummy ring. The other blocks are schematics.
The analog rail's decoupling, about 820 pF of stacked MOS and MIM, is the largest area of the IP
(about 0.08 mm2).

![vt_ca layout](img/vt_ca_layout.png)

## Curves

@PLOTS@

## Limits not yet met

@PENDING@
