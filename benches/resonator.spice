* Viotick bench resonator: the MEMS resonator of the specification as a Butterworth-Van Dyke
* two-port, with its frequency-reference twin.  Bench parts only (ideal L, C, B-source); nothing here
* is part of the IP.
*
* Specification: f0 = 32768 Hz, m = 0.8 ug, eta = 51 nN/V, Q = 2000 sqrt(300 K / T).
*   k  = m (2 pi f0)^2        = 33.91 N/m
*   Lm = m / eta^2            = 307.6 kH
*   Cm = eta^2 / k            = 76.70 aF
*   Rm = w0 m / (Q(T) eta^2)  = 27.9 / 31.7 / 34.6 MOhm at -40 / 27 / 85 C (follows the run's temperature)
*   x  = eta v(Cm) / k        : 1 um is 665 V across Cm;  motional current eta w0 x = 10.5 nA per um
* Electrodes: 0.3 pF from each of ACT and SENSE to the rotor, which the bench biases at 5 V (an AC ground).
*
* Release at x0 (design review DR1): at zero displacement and full velocity.  A current source across Lm
* holds eta w0 x0 through the operating point and steps to zero in 1 ns at t = 0, so the motional current
* starts at its peak and x = x0 sin(w0 t) from the first cycle, with no charge offset at the sense node.
*
* Ports: ACT SENSE ROT XM.  XM is a bench-only readout node whose voltage is the displacement in um
* (v(XM) = 1 means 1 um), taken from the charge on Cm.  Parameters: x0 (release swing, m), rmscale
* (multiplies Rm; 1 normally), rmfix (0: Rm follows temperature; otherwise Rm in Ohm, as the loop-gain
* bench's 34.6 MOhm).

.param vt_f0 = 32768
.param vt_m = 0.8e-9
.param vt_eta = 51e-9
.param vt_w0 = {2*3.141592653589793*vt_f0}
.param vt_k = {vt_m*vt_w0*vt_w0}
.param vt_lm = {vt_m/(vt_eta*vt_eta)}
.param vt_cm = {vt_eta*vt_eta/vt_k}
* Rm at temperature T (K), with Q(T) = 2000 sqrt(300/T): Rm = w0 m sqrt(T/300) / (2000 eta^2)
.param vt_rm300 = {vt_w0*vt_m/(2000*vt_eta*vt_eta)}

.subckt vt_resonator ACT SENSE ROT XM x0=1.5e-6 rmscale=1 rmfix=0
* electrode capacitances to the rotor (comb plus bond)
CACT ACT ROT 0.3p
CSEN SENSE ROT 0.3p
* motional branch: Rm follows the run's temperature through temper
BRM ACT n1 I = V(ACT,n1) / ({rmscale} * ({rmfix} > 0 ? {rmfix} : {vt_rm300}*sqrt((temper+273.15)/300)))
LM n1 n2 {vt_lm}
CM n2 SENSE {vt_cm}
* release current: holds eta w0 x0 in Lm through the operating point, then steps to 0 in 1 ns
IREL n2 n1 PWL(0 {vt_eta*vt_w0*x0} 1n 0)
* displacement readout in um: x = eta v(Cm) / k
EXM XM 0 n2 SENSE {1e6*vt_eta/vt_k}
.ends vt_resonator

* The twin: the same RLC, ringing down alone with the same numerics, for the frequency reference
* (design review DR9): the oscillator's error is f_osc / f_twin - 1, which cancels the integrator's
* frequency warping.  XM reads its displacement in um.
.subckt vt_twin XM x0=1.5e-6
* one end on ground, so that the loop has a DC reference
BRM 0 n1 I = V(0,n1) / ({vt_rm300}*sqrt((temper+273.15)/300))
LM n1 n2 {vt_lm}
CM n2 0 {vt_cm}
IREL n2 n1 PWL(0 {vt_eta*vt_w0*x0} 1n 0)
EXM XM 0 n2 0 {1e6*vt_eta/vt_k}
.ends vt_twin
