************************************************************************
* Budrift SI cell: si_bbpd (CDL written as source)
* SI bang-bang phase detector slice (issue 14): clocks A and B (CMOS) ->
* two V-I translators (inverting: a low clock gives I) -> S and R of the
* SI RS latch; the first clock to rise decides it; Q and QB -> two I-V
* translators (inverting) -> UP (A led) and DN (B led), CMOS, valid while
* both clocks are high, both 0 while both are low.  Its own bias diode
* si_bias on VBP (draw 20 uA out of VBP).
************************************************************************
.SUBCKT si_bbpd A B UP DN VBP VDD VSS
*.PININFO A:I B:I UP:O DN:O VBP:B VDD:B VSS:B
XVA A S VBP VDD VSS si_vi
XVB B R VBP VDD VSS si_vi
XL S R Q QB VBP VDD VSS si_latch_rs
XIU Q UP VBP VDD VSS si_iv
XID QB DN VBP VDD VSS si_iv
XB VBP VDD VSS si_bias
.ENDS
