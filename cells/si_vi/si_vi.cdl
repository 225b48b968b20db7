************************************************************************
* Budrift SI cell: si_vi
* V-I translator (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.4.1): IN high -> I_L, IN low -> I_H = bias I (20 uA).
************************************************************************
.SUBCKT si_vi IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 OUT IN VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS
