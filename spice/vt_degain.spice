* vt_degain: Viotick's de-gain divider, LO (rail to rail) -> DG, res_high_po.
*
* DG = LO RB/(RA + RB), ratio 0.434, so that with vt_buf's follower gain (~0.97) and LO's high-level
* drop (~2.5 %) ACT p-p = G_ACT VDD, G_ACT = 0.41.  A ratio of like resistors (same width, same
* material) tracks over the res corners and temperature.  Total ~1.2 MOhm: mean current
* ~0.7 uA at 1.8 V (LO high half the time).  Thevenin ~300 kOhm with vt_buf's gate: ~15 ns at DG.
* RA and RB are separate instances (a planted fault shortens one to a tenth of its length):
* RA (LO to DG) at a tenth raises ACT p-p by 77 % at tt (0.73 -> 1.28 V; the follower then runs
* into its source at the top); RB (DG to VSS) at a tenth cuts it to 0.16x (0.12 V).  Only RA
* shortened raises the swing.
* Ports: VDD VSS LO DG
.subckt vt_degain VDD VSS LO DG
* w = 0.35 um: ~1 kOhm per um of length; body on VSS
XRA  LO  DG  VSS sky130_fd_pr__res_high_po w=0.35 l=660
* RA ~ 680 kOhm
XRB  DG  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=505
* RB ~ 520 kOhm: ratio RB/(RA + RB) = 0.434
.ends vt_degain
