* Negative-test variant of si_inv_f1: M1 and M2 swapped (K = 1/1.5).
* Same devices, same keeper; only the input diode and the mirror trade sizes.
.SUBCKT si_inv_f1_swapped IN OUT VBP VDD VSS
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8u l=0.5u ng=5
MN2 IN OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS
