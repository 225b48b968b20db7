* Cascode option (thesis fig. 3.3b): si_inv_f1 with a cascode PMOS MP1
* (gate VBPC) between the M3 source MP0 and OUT; bias from si_cascode_bias.
.SUBCKT si_inv_f1_casc IN OUT VBP VBPC VDD VSS
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=2
MP0 NC VBP VDD VDD sg13_lv_pmos m=1 w=8u l=0.5u ng=5
MP1 OUT VBPC NC VDD sg13_lv_pmos m=1 w=8u l=0.5u ng=5
MN2 IN OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS
