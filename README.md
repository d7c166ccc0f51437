# Viotick

Viotick is a 32.768 kHz sustaining circuit for a MEMS resonator, in SKY130 (sky130A, 1.8 V
devices). It is the sleep and housekeeping clock of an optical-link transceiver. It runs on one
1.62 to 1.98 V supply beside switching SerDes logic, at -40 to 85 C, untrimmed. It holds its
frequency within 30 ppm of the resonator's own f0 and sets a proof-mass swing of 1.0 to 2.0 um.

The circuits are hand-written SPICE, one leaf block to a file in spice/. The benches are plain
ngspice decks in benches/. The measurement code is Python in meas/, with pytest tests in tests/.
The sign-off configuration is signoff/. The design is first-cut transistors (schematic, with
estimated wire loads). No block is drawn yet.

## Block diagram

```
          rotor 5 V (bench)
   +--------------------------------------------------------------------------------+
   |  MEMS resonator: Rm (31.7 MOhm at 27 C, Q = 2000), Lm 307.6 kH, Cm 76.7 aF       |
   |  sense electrode 0.3 pF                                 actuation electrode 0.3 pF|
   +----+--------------------------------------------------------------------+-------+
        | SENSE                                                               ^ ACT
   +----v-----------------------------+                                       |
   | vt_ca: charge amplifier           |   TONE, TEST (tester)                 |
   |  two-stage Miller OTA, PMOS lvt    |<--- CT 200 fF, TEST gates             |
   |  CF 200 fF MIM || tracking         |                                       |
   |  pseudo-resistor (2.6-45 GOhm)     |                                 +-----+------+
   +----+------------------------------+                                 | vt_buf:     |
        | CAO = VCM - Q/CF   (+90 deg from the motional current)         | PMOS source |
   +----v------------------------------+                                 | follower    |
   | vt_diff: inverting differentiator  |                                 +-----^------+
   |  R1 C1 pole at 26 f0 (stable),     |                                       | DG
   |  R2 in 8 segments, its lag         |                                 +-----+------+
   |  cancelled at f0 by a MIM fraction |                                 | vt_degain: |
   |  a = 1/33 of CAO on the + input    |                                 | res_high_po|
   +----+------------------------------+                                 | LO x 0.43  |
        | DO   (-90 deg)                                                 +-----^------+
   +----v------------------------------+                                       | LO
   | vt_lim: AC-coupled, self-biased    |---------------------------------------+
   |  limiter, 4 differential stages    |---> CLK (self-test counter, not built yet)
   +------------------------------------+
   vt_bias: beta multiplier with start-up, 1 uA sinks to each block's IB, VCM = 0.47 VDD through
   two RC poles
```

The loop closes in phase: +90 deg in the charge amplifier, -90 deg in the differentiator, and
no phase in the limiter, divider and follower. The limiter makes ACT a square of p-p
G_ACT x VDD, with G_ACT = 0.41. That sets the steady swing x_ss = (Q eta / k)(2/pi) V_pp(ACT).

**The technique: an exact, supply-immune 90 degrees.** A differentiator that is stable lags at f0.
Its R1 C1 pole sits near 26 f0, where its feedback loop has 56 deg of margin, and that costs
2.2 deg at f0. vt_diff cancels this lag at f0 with no trim. It feeds the OTA's + input with
VCM + a (CAO - VCM), where a = G_DIF w0 R1 C1 comes from a ratio of MIM capacitors. So the chain
keeps its 360 degrees over process and temperature, and only about half the cancelled lag returns
at the R and C corners. The signal path is VSS-referenced by construction: PMOS input pairs in
wells on their own common source, NMOS second stages, bias lines decoupled to their own rail, and
VCM filtered to VSS. The architecture's section 5 explains the technique; docs/design-notes.md
records where the design departs from the plan.

## Results

Every figure below comes from the sign-off run `signoff run signoff/viotick.toml` on the transistor
schematics with estimated wire loads (netlist kind: schematic). Date and commit are given below
the table. The worst corner is given where the row runs at several. The limits are the
specification's.

| row (limit) | bench | tt | worst corner | met |
|---|---|---|---|---|
| loop gain at f0, Rm 34.6 MOhm (>= 20 dB) | loopgain | 68.7 dB | 54.5 dB (ss_cold) | yes |
| loop phase at f0 (within +-3 deg of 360) | loopgain | -1.00 deg | -2.67 deg (ss_cold) | yes |
| frequency error, 200 cycles from 1.5 um (within +-30 ppm) | freq | -6.0 ppm | -11.2 ppm (ss_cold) | yes |
| envelope grows from 1.0 um, 100 cycles (> 0) | envelope | +58.3 nm | +24.0 nm (ss_hot) | yes |
| envelope shrinks from 2.0 um, 100 cycles (< 0) | envelope | -87.4 nm | -32.3 nm (ff_cold) | yes |
| start-up 0.2 -> 0.45 um (<= 300 cycles) | startup | 148 cycles | 177 cycles (ss_hot) | yes |
| period deviation under 100 mV 1 MHz ripple (<= 50 ns) | ripple | 276 ns | 298 ns (ss_hot) | **no** (signoff/pending) |
| TEST-mode gain at f0, 30 mismatch samples a corner (0.92 to 1.08) | testgain | 0.984 to 0.987 | 0.970 (ff_hot) | yes |
| power at 1.8 V, 27 C (<= 60 uW) | power | 50.6 uW | (tt only) | yes |
| steady swing x_ss, typical (1.0 to 2.0 um) | envelope | 1.40 um | (tt only) | yes |
| steady swing x_ss (1.0 to 2.0 um) | envelope | 1.40 um | 1.15 um (ss_hot), 1.75 um (ff_cold) | yes |
| CA phase margin (>= 45 deg) | stab_ca | 79.4 deg | 78.9 deg (ff_cold) | yes |
| differentiator phase margin (>= 45 deg) | stab_diff | 55.4 deg | 54.7 deg (ff_hot) | yes |
| bias start-up after the ramp, 10 us and 1 ms ramps (<= 100 us) | biasup | 0 us | 0 us | yes (90 % is reached before each ramp ends; the bench prints 0 then) |
| model agreement, logic bench, reset, routed counter | (not built) | | | open (signoff/pending) |

Beside the rows (same runs, schematic): twin resonator -1.43 ppm against the analytic f0 at every
corner; limiter delay 48 to 65 ns (target 50 ns); ACT 10-90 % edges 50 to 112 ns (target 100 ns,
missed at ss_cold rising); CAO - VCM within -0.566 to +0.565 V during the 2.0 um release.

Run: `signoff run signoff/viotick.toml` of 2026-12-22 at commit 8a92ce4, where the limiter's
stages became AC-coupled. Later commits change comments, documents, review benches, and the
source impedances of the power and stability benches; CI's run of commit 15a76cd reads the
same figures to the digits shown.
Verdict SIGNOFF OPEN: the ripple row and the unbuilt parts stand in signoff/pending, and both
planted faults were caught. CI's run on a clean clone repeats it.

![Start-up at tt](docs/img/startup_tt.png)

![Envelopes at tt](docs/img/envelope_tt.png)

The two plots are drawn by `make plots` (meas/plots.py) from the same sign-off run's startup and
envelope benches at tt: transistors, schematic. The start-up bench stops when the displacement
first reaches 0.45 um.

## Using it

    make demo     the oscillator at tt: frequency error, swing, power, and a start-up plot
                  (build/demo/startup.png)
    make check    the tests, then the whole sign-off: this is CI's test command
    make test     the measurement code's and the bench resonator's tests (pytest)
    make sim B=freq C=ss_hot   one bench at one corner while designing
    make review   the design review's extra runs (runs/review.toml), outside CI

`.ci/run` installs numpy, scipy, pytest and matplotlib. It prints the open items in
signoff/pending, then runs `make check`.

## Sign-off

The project needs `signoff`, the tested sign-off command, on the PATH, and ngspice (45). The
command's last line is its verdict:

- **SIGNOFF PASS**: only this is signed off.
- **SIGNOFF OPEN**: everything that failed stands in signoff/pending.
- **SIGNOFF FAIL**: something that failed is not on the pending list.

signoff/pending lists every row not met yet, with its best figure and reason. It also lists every
part of the specification not built yet: the Verilog-A model, the self-test counter with its
benches and flow, the drawn charge amplifier, and their faults.

Time (design review DR9): the whole `signoff run` took 15 min 40 s of wall time on this
machine's 8 cores: 678 s for the benches, 260 s for the two planted faults. The figures come from
the sign-off run of the results table, in the work tree. Each bench's runs, as the longest single
corner (and the sum over its corners and samples):

| bench | runs | longest run | sum |
|---|---|---|---|
| freq | 5 | 289 s | 1384 s |
| envelope | 5 | 291 s | 1386 s |
| startup | 5 | 265 s | 1152 s |
| ripple | 5 | 191 s | 907 s |
| biasup | 5 | 20 s | 91 s |
| power | 1 | 33 s | 33 s |
| testgain | 150 (30 samples x 5) | 1 s | 63 s |
| loopgain, stab_ca, stab_diff | 5 each | 1 s | 3 to 5 s |

The clean-clone CI run's own times are in its log (`== CI time`).

## Files

| path | what |
|---|---|
| spice/vt_bias.spice, vt_ca.spice, vt_diff.spice, vt_lim.spice, vt_degain.spice, vt_buf.spice | the leaf blocks |
| spice/viotick.spice | the top level, with estimated wire loads |
| benches/resonator.spice | the bench resonator and its twin, for the frequency reference |
| benches/*.spice | one deck for each locked bench, plus the review decks |
| meas/osc.py, meas/post.py, meas/plots.py | measurements on the benches' waveform tables, and plots |
| tests/ | pytest tests of the measurement code and the twin resonator; tests/faults/ holds the planted faults |
| signoff/ | the locked limits (copied unchanged), the configuration, the pending list |
| runs/ | the review configuration and its recorded results |
| docs/design-notes.md, docs/review.md | departures from the plan and design failures; the review table |

## References

- "Harmonic Oscillator Design", an exercise on a MEMS charge-amplifier oscillator (Politecnico di
  Milano, 2023): the chain's sizing equations.
- "MEMS-Based Oscillators", M.Sc. thesis, Ain Shams University, 2011: sustaining amplifiers,
  limiting stages, trimming across corners.
