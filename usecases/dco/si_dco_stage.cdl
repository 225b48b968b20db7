************************************************************************
* Budrift SI cell: si_dco_stage (CDL written as source)
* One stage of the quiet ring DCO (issue 14): an SI inverter of fanout 1
* whose IN and OUT reach the slice's left and right edges on Metal4, so N
* abutted stages are a delay chain (a ring closes with one wire back).
* Biased by the VBP line (the DCO bank sets its current: (2 + code) Iu).
* IN/OUT: SI current (logic 1 = the bias current I into the next IN).
************************************************************************
.SUBCKT si_dco_stage IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
XA IN OUT VBP VDD VSS si_inv_f1
.ENDS
