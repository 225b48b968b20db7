************************************************************************
* Budrift SI cell: si_inv_f2
* SI inverter, fanout 2
* CDL written as source (pre-layout sizes, char/si). Bias I = 20 uA per branch.
* M1 diode input, M2 mirror K=(W/L)2/(W/L)1=1.5, M3 PMOS source from VBP,
* M4 input keeper sink (gate = OUT1): sinks the input while OUT1 is high,
* giving the input a dead zone (I_IL > 0) so that NML > 0.
************************************************************************
.SUBCKT si_inv_f2 IN OUT1 OUT2 VBP VDD VSS
*.PININFO IN:I OUT1:O OUT2:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT1 IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP0 OUT1 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN2 OUT2 IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP1 OUT2 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN3 IN OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS
