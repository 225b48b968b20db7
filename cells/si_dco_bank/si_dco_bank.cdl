************************************************************************
* Budrift SI block: si_dco_bank  (issue 6)
* 4-bit binary-weighted DCO bias bank = si_dco_bank_lo | si_dco_bank_hi
* abutted (IREF and VBP shared on their Metal3 lines, rails by abutment).
* I(VBP diode) = (2 + code) * Iu, code = B3..B0; mirrored 1:1 into every
* ring stage's M3.
************************************************************************
.SUBCKT si_dco_bank IREF B0 B1 B2 B3 VBP VDD VSS
*.PININFO IREF:I B0:I B1:I B2:I B3:I VBP:B VDD:B VSS:B
XLO IREF B0 B1 VBP VDD VSS si_dco_bank_lo
XHI IREF B2 B3 VBP VDD VSS si_dco_bank_hi
.ENDS
