* Viotick analog rail
.subckt vt_rail VDD VSS VA
* RR: 3.6 kOhm, under 110 mV of drop at the hot corners' ~28 uA; w = 2.85 um for the current
XRR   VDD  VA   VSS  sky130_fd_pr__res_high_po w=2.85 l=29
* decoupling: NMOS gate with MIM stacked above, ~4.1 pF per 20 x 20 um tile, 200 tiles (0.08 mm2);
* R C ~3 us; capacitors, so one mismatch draw is right
XCMOS VSS  VA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=20 l=20 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCMIM VA   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=200
.ends vt_rail
