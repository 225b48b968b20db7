************************************************************************
* Budrift SI cell: si_tdc_slice (CDL written as source)
* One TDC slice (issue 14): two inverting SI delay stages (non-inverting slice),
* a gated-D sampler (2 x si_nor2_f1 + si_inv_f1 -> si_latch_rs -> si_iv) whose
* STOP currents come from two si_vi on the CMOS line STOPN (active low), and the
* slice's own bias diode si_bias on VBP (the line's reference is N x I0).
* IN/OUT: the delay chain (SI current); D: thermometer bit (CMOS, high = the
* start edge passed OUT before STOPN fell).
************************************************************************
.SUBCKT si_tdc_slice IN OUT STOPN D VBP VDD VSS
*.PININFO IN:I OUT:O STOPN:I D:O VBP:B VDD:B VSS:B
XA IN M VBP VDD VSS si_inv_f1
XINV M OUT A B VBP VDD VSS si_inv_f3
XVS STOPN SS VBP VDD VSS si_vi
XNS A SS S VBP VDD VSS si_nor2_f1
XIX B C VBP VDD VSS si_inv_f1
XVR STOPN SR VBP VDD VSS si_vi
XNR C SR R VBP VDD VSS si_nor2_f1
XLAT S R Q QB VBP VDD VSS si_latch_rs
XIV Q D VBP VDD VSS si_iv
XBIAS VBP VDD VSS si_bias
.ENDS
