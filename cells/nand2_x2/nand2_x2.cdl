* CMOS 2-input NAND, drive 2 (hand-written)
.SUBCKT nand2_x2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
