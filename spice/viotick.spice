* viotick: the Viotick sustaining circuit, top level.  Joins the six leaf blocks with estimated
* wire loads (first-cut floorplan: the blocks in one row, about 100 to 300 um of metal 2 per net,
* about 0.15 fF/um with its neighbours).  The wire loads are estimates, not design parts; they go
* when the blocks are drawn and extracted.
*
* Chain: SENSE -> vt_ca -> CAO -> vt_diff -> DO -> vt_lim -> LO -> vt_degain -> DG -> vt_buf -> ACT
*        vt_lim -> CLK (the self-test counter's clock, a separate buffer)
*        vt_bias -> IBCA IBDIF IBLIM IBBUF (1 uA sinks) and VCM (0.47 VDD, two RC poles)
* Ports: VDD VSS SENSE ACT TONE TEST CLK
.subckt viotick VDD VSS SENSE ACT TONE TEST CLK
XBIAS VDD VSS IBCA IBDIF IBLIM IBBUF VCM vt_bias
XCA   VDD VSS SENSE TONE TEST VCM CAO IBCA vt_ca
XDIF  VDD VSS CAO VCM DO IBDIF vt_diff
XLIM  VDD VSS DO VCM LO CLK IBLIM vt_lim
XDG   VDD VSS LO DG vt_degain
XBUF  VDD VSS DG ACT IBBUF vt_buf
* ---- estimated wire loads (to VSS), 0.15 fF per um of metal 2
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
.ends viotick
