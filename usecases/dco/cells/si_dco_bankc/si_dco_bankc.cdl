************************************************************************
* Budrift usecases/dco: si_dco_bankc, the cascoded 4-bit bank (issue 16):
* si_dco_bank_loc | si_dco_bank_hic abutted (IREF, VBN, VBP lines shared).
* CDL written as source.
************************************************************************
.SUBCKT si_dco_bankc IREF VBN B0 B1 B2 B3 VBP VDD VSS
*.PININFO IREF:I VBN:I B0:I B1:I B2:I B3:I VBP:B VDD:B VSS:B
XLO IREF VBN B0 B1 VBP VDD VSS si_dco_bank_loc
XHI IREF VBN B2 B3 VBP VDD VSS si_dco_bank_hic
.ENDS
