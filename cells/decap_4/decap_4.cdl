* Decoupling capacitor, 4 sites (CDL written as source)
.SUBCKT decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.30u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.30u ng=1
.ENDS
