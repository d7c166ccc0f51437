* Viotick bench resonator and twin

* MEMS resonator: f0, proof mass, transduction factor
.param vt_f0 = 32768
.param vt_m = 0.8e-9
.param vt_eta = 51e-9

* Butterworth-Van Dyke elements
.param vt_w0 = {2*3.141592653589793*vt_f0}
.param vt_k = {vt_m*vt_w0*vt_w0}
.param vt_lm = {vt_m/(vt_eta*vt_eta)}
.param vt_cm = {vt_eta*vt_eta/vt_k}
* Rm at temperature T (K), with Q(T) = 2000 sqrt(300/T): Rm = w0 m sqrt(T/300) / (2000 eta^2)
.param vt_rm300 = {vt_w0*vt_m/(2000*vt_eta*vt_eta)}
* Cm's voltage reaches 665 V per um; drawn as a plain capacitor its node takes ngspice's 1e-12 S
* shunt, which gmin and source stepping can leave behind, and that alone holds Q near 16. So Cm is
* a capacitance multiplier: the branch current into vt_cmn Cm, its voltage times vt_cmn
.param vt_cmn = 1e4

.subckt vt_resonator ACT SENSE ROT XM x0=1.5e-6 xd=0 rmscale=1 rmfix=0
* electrode capacitances to the rotor (comb plus bond)
CACT ACT ROT 0.3p
CSEN SENSE ROT 0.3p
* motional branch: Rm follows the run's temperature through temper
BRM ACT n1 I = V(ACT,n1) / ({rmscale} * ({rmfix} > 0 ? {rmfix} : {vt_rm300}*sqrt((temper+273.15)/300)))
LM n1 n2 {vt_lm}
ECM n3 SENSE q 0 {vt_cmn}
FCM 0 q VREL 1
CQ q 0 {vt_cmn*vt_cm}
* release current: holds eta w0 x0 in Lm through the operating point, then steps to 0 in 1 ns
IREL n2 n1 PWL(0 {vt_eta*vt_w0*x0} 1n 0)
* displacement release: holds k xd / eta across Cm through the operating point, then steps to 0
* in 1 ns; 0 V unless xd is given
VREL n2 n3 PWL(0 {-xd*vt_k/vt_eta} 1n 0)
* displacement readout in um: x = eta v(Cm) / k
EXM XM 0 n3 SENSE {1e6*vt_eta/vt_k}
.ends vt_resonator

* twin: the same RLC ringing down alone, the frequency reference
.subckt vt_twin XM x0=1.5e-6
* one end on ground, so that the loop has a DC reference
BRM 0 n1 I = V(0,n1) / ({vt_rm300}*sqrt((temper+273.15)/300))
LM n1 n2 {vt_lm}
VCM n2 n3 0
ECM n3 0 q 0 {vt_cmn}
FCM 0 q VCM 1
CQ q 0 {vt_cmn*vt_cm}
IREL n2 n1 PWL(0 {vt_eta*vt_w0*x0} 1n 0)
EXM XM 0 n2 0 {1e6*vt_eta/vt_k}
.ends vt_twin
