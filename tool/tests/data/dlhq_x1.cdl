* D latch, transparent while GATE is high, Q only, drive 1 (CDL written as source)
* GATE -> GN -> GP; D -> M through a transmission gate (GP / GN); MB = !M;
* keeper MB -> M while GATE is low (GN / GP); Q = !MB
.SUBCKT dlhq_x1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* gate inverters
MN0 GN GATE VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 GN GATE VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 GP GN VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 GP GN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* transmission gate D -> M
MN2 M GP D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 M GN D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* storage inverter M -> MB
MN3 MB M VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 MB M VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* keeper: clocked inverter MB -> M
MN4 M GN f1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN5 f1 MB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 M GP f2 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP5 f2 MB VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output inverter MB -> Q
MN6 Q MB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP6 Q MB VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
