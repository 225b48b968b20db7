* CMOS inverter, drive 8 (CDL written as source)
.SUBCKT inv_x8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=5.92u l=0.13u ng=8
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=8.96u l=0.13u ng=8
.ENDS
