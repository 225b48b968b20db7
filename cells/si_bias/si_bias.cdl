************************************************************************
* Budrift SI cell: si_bias
* PMOS reference diode: the reference current I is drawn out of VBP;
* sets the bias line VBP for every M3 (same W/L as M3 -> 1:1 mirror).
************************************************************************
.SUBCKT si_bias VBP VDD VSS
*.PININFO VBP:B VDD:B VSS:B
MP0 VBP VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS
