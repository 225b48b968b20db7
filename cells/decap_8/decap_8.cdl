* Decoupling capacitor, 8 sites (CDL written as source)
.SUBCKT decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.40u ng=2
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.40u ng=2
.ENDS
