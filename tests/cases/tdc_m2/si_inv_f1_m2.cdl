* NEGATIVE-TEST VARIANT of si_inv_f1 (issue 7): mirror M2 (MN1) W 3.0 -> 1.7 um, 2 fingers (K 1.5 -> 0.85)
.SUBCKT si_inv_f1_m2 IN OUT VBP VDD VSS
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=2
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN2 IN OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS
