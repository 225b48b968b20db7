************************************************************************
* NEGATIVE-TEST variant of si_iv: M1 (diode) and M2 (mirror) sizes exchanged, K = 1/3.
************************************************************************
.SUBCKT si_iv_swapped IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=6.0u l=0.13u ng=6
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=2
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS
