* Tie-low (CDL written as source)
.SUBCKT tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 hi hi VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN0 LO hi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
