* Pre-study reference: the plain three-transistor SI inverter (no keeper M4).
* Kept to show why the keeper is needed (NML <= 0 with thesis definitions).
.SUBCKT si_inv_f1_plain IN OUT VBP VDD VSS
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=2
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8u l=0.5u ng=5
.ENDS
