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

## Design failures

- **Long, narrow start-up PMOS fails the model's checks at ss** (vt_bias). A 0.42 x 20 um
  pfet_01v8 stopped ngspice at the ss corner on a BSIM parameter check (Pclm). Fix: two 1 x 20 um
  devices in series for the same weak pull.
- **Resistive lag fraction loaded VCM** (vt_diff): see the departure above; found by the diff_ac
  deck's ivcm_na (106 nA at tt), fixed by the capacitive divider (3.5 nA).
