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

************************************************************************
* Budrift SI cell: si_bias
* PMOS reference diode: the reference current I is drawn out of VBP;
* sets the bias line VBP for every M3 (same W/L as M3 -> 1:1 mirror).
************************************************************************
.SUBCKT si_bias VBP VDD VSS
*.PININFO VBP:B VDD:B VSS:B
MP0 VBP VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_cascode_bias  (thesis fig. 3.3b cascode PMOS source)
* Two reference currents I are drawn out of VBP and VBPC.
* Branch 1: MP0 (gate VBP, the M3 copy) + MP1 (cascode, gate VBPC),
*           VBP = drain of MP1 (low-voltage cascode diode).
* Branch 2: MP2, diode of W/L = 1/4 of MP1 -> VBPC = VDD - VT - 2Vov.
* VSS is unused by devices but kept for the template's shared rails.
************************************************************************
.SUBCKT si_cascode_bias VBP VBPC VDD VSS
*.PININFO VBP:B VBPC:B VDD:B VSS:B
MP0 NC VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP1 VBP VBPC NC VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP2 VBPC VBPC VDD VDD sg13_lv_pmos m=1 w=2u l=0.5u ng=2
.ENDS

************************************************************************
* Budrift SI cell: si_inv_f1
* SI inverter, fanout 1
* Hand-written CDL (pre-layout sizes, char/si). Bias I = 20 uA per branch.
* M1 diode input, M2 mirror K=(W/L)2/(W/L)1=1.5, M3 PMOS source from VBP,
* M4 input keeper sink (gate = OUT1): sinks the input while OUT1 is high,
* giving the input a dead zone (I_IL > 0) so that NML > 0.
************************************************************************
.SUBCKT si_inv_f1 IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN2 IN OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
.ENDS

************************************************************************
* Budrift SI cell: si_inv_f2
* SI inverter, fanout 2
* Hand-written CDL (pre-layout sizes, char/si). Bias I = 20 uA per branch.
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

************************************************************************
* Budrift SI cell: si_inv_f3
* SI inverter, fanout 3
* Hand-written CDL (pre-layout sizes, char/si). Bias I = 20 uA per branch.
* M1 diode input, M2 mirror K=(W/L)2/(W/L)1=1.5, M3 PMOS source from VBP,
* M4 input keeper sink (gate = OUT1): sinks the input while OUT1 is high,
* giving the input a dead zone (I_IL > 0) so that NML > 0.
************************************************************************
.SUBCKT si_inv_f3 IN OUT1 OUT2 OUT3 VBP VDD VSS
*.PININFO IN:I OUT1:O OUT2:O OUT3:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MN1 OUT1 IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP0 OUT1 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN2 OUT2 IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP1 OUT2 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN3 OUT3 IN VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MP2 OUT3 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MN4 IN OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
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
