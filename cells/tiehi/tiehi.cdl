* Tie-high (CDL written as source)
.SUBCKT tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 lo lo VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 HI lo VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
