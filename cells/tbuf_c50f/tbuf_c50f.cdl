************************************************************************
* Budrift CMOS cell: tbuf_c50f
* Tapered buffer (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.5), 3 stages 1 : 2.7 : 7.3 for C_L = 50 fF. Y = not A.
************************************************************************
.SUBCKT tbuf_c50f A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=2
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=3.0u l=0.13u ng=2
MN2 Y n2 VSS VSS sg13_lv_nmos m=1 w=5.4u l=0.13u ng=4
MP2 Y n2 VDD VDD sg13_lv_pmos m=1 w=8.1u l=0.13u ng=6
.ENDS
