* CMOS buffer, drive 8 (CDL written as source)
.SUBCKT buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=2.22u l=0.13u ng=3
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=3.36u l=0.13u ng=3
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=5.92u l=0.13u ng=8
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=8.96u l=0.13u ng=8
.ENDS
