* Budrift cells, hand-written CDL (concatenated by make)

* CMOS buffer, drive 1 (hand-written)
.SUBCKT buf_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS buffer, drive 2 (hand-written)
.SUBCKT buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS

* Decoupling capacitor, 4 sites (hand-written)
.SUBCKT decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.30u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.30u ng=1
.ENDS

* Decoupling capacitor, 8 sites (hand-written)
.SUBCKT decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.40u ng=2
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.40u ng=2
.ENDS

* fill_1: no devices (hand-written)
.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* fill_2: no devices (hand-written)
.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* fill_4: no devices (hand-written)
.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* CMOS inverter, drive 1 (hand-written)
.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS inverter, drive 2 (hand-written)
.SUBCKT inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS

* tap: no devices (hand-written)
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* Tie-high (hand-written)
.SUBCKT tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 lo lo VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 HI lo VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* Tie-low (hand-written)
.SUBCKT tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 hi hi VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN0 LO hi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
