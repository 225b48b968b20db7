************************************************************************
* Budrift SI cell: si_iv
* I-V translator (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.4.2): M1 diode, M2 mirror K=3, M3 PMOS source I.
* I_IN = I_H -> OUT = V_OL, I_IN = I_L -> OUT = VDD.
************************************************************************
.SUBCKT si_iv IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=6.0u l=0.13u ng=6
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS
