* CMOS 2-input AND, drive 1: nand2 + inverter (hand-written)
.SUBCKT and2_x1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 nx A n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 nx A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1 nx B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN2 X nx VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 X nx VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
