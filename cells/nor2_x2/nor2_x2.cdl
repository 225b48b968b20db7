* CMOS 2-input NOR, drive 2 (hand-written)
.SUBCKT nor2_x2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP1 Y B p1 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
