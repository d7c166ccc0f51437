* Viotick top level
.subckt viotick VDD VSS SENSE ACT TONE TEST CLK
* the small-signal path on the filtered rail VA; the pulsed output stages on VDD
XRAIL VDD VSS VA vt_rail
XBIAS VA  VSS IBCA IBDIF IBLIM IBBUF IBPOR VCM vt_bias
XPOR  VDD VA  VSS IBPOR RST RSTB vt_por
XCA   VA  VSS SENSE TONE TEST VCM CAO IBCA RST vt_ca
XDIF  VA  VSS CAO VCM DO IBDIF RSTB vt_diff
XLIM  VDD VA  VSS DO VCM LO CLK IBLIM RSTB vt_lim
XDG   VDD VSS LO DG vt_degain
XBUF  VDD VSS DG ACT IBBUF vt_buf
* ---- estimated wire loads to VSS, 0.15 fF per um of metal 2
* SENSE: 300 um from the pad to the charge amplifier's input gates (the electrode's 0.3 pF is the bench's)
CWSEN SENSE VSS 45f
* CAO: 250 um to the differentiator
CWCAO CAO VSS 40f
* DO: 200 um to the limiter
CWDO  DO VSS 30f
* LO, DG: short hops between neighbours
CWLO  LO VSS 15f
CWDG  DG VSS 10f
* ACT: 300 um to the pad
CWACT ACT VSS 45f
* VCM runs along the row to three blocks
CWVCM VCM VSS 60f
* bias lines, 300 um each
CWIB1 IBCA VSS 45f
CWIB2 IBDIF VSS 45f
CWIB3 IBLIM VSS 45f
CWIB4 IBBUF VSS 45f
CWIB5 IBPOR VSS 45f
.ends viotick
