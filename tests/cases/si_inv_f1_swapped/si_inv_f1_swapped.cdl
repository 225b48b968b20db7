************************************************************************
* NEGATIVE-TEST variant of si_inv_f1 (tests/test_si_noise_margin.py):
* M1 and M2 swapped (MN0/MN1 sizes exchanged), K = 1/1.5.
************************************************************************
.SUBCKT si_inv_f1_swapped IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN2 IN OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS
