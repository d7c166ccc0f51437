* Viotick de-gain divider
.subckt vt_degain VDD VSS LO DG
* DG = LO RB/(RA + RB) = 0.434: with the follower's ~0.97 and LO's ~2.5 % drop, ACT p-p = 0.41 VDD;
* like resistors, so the ratio tracks over the res corners and temperature
* w = 0.35 um: ~1 kOhm per um of length; body on VSS
XRA  LO  DG  VSS sky130_fd_pr__res_high_po w=0.35 l=660
* RA ~ 680 kOhm
XRB  DG  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=505
* RB ~ 520 kOhm: ratio RB/(RA + RB) = 0.434
.ends vt_degain
