* Budrift cells, CDL written as source (concatenated by make)

* CMOS AND-OR-INVERT Y = !((A1 & A2) | B1), drive 1 (CDL written as source)
.SUBCKT aoi21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y B1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS buffer, drive 1 (CDL written as source)
.SUBCKT buf_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS buffer, drive 2 (CDL written as source)
.SUBCKT buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS

* CMOS buffer, drive 4 (CDL written as source)
.SUBCKT buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
.ENDS

* CMOS buffer, drive 8 (CDL written as source)
.SUBCKT buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=2.22u l=0.13u ng=3
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=3.36u l=0.13u ng=3
MN1 X mid VSS VSS sg13_lv_nmos m=1 w=5.92u l=0.13u ng=8
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=8.96u l=0.13u ng=8
.ENDS

* Decoupling capacitor, 4 sites (CDL written as source)
.SUBCKT decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.30u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.30u ng=1
.ENDS

* Decoupling capacitor, 8 sites (CDL written as source)
.SUBCKT decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.40u ng=2
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.40u ng=2
.ENDS

* fill_1: no devices (CDL written as source)
.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* fill_2: no devices (CDL written as source)
.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* fill_4: no devices (CDL written as source)
.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* CMOS inverter, drive 1 (CDL written as source)
.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS inverter, drive 2 (CDL written as source)
.SUBCKT inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS

* CMOS inverter, drive 4 (CDL written as source)
.SUBCKT inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=0.13u ng=4
.ENDS

* CMOS inverter, drive 8 (CDL written as source)
.SUBCKT inv_x8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=5.92u l=0.13u ng=8
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=8.96u l=0.13u ng=8
.ENDS

* CMOS 2-input NAND, drive 1 (CDL written as source)
.SUBCKT nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS 3-input NAND, drive 1 (CDL written as source)
.SUBCKT nand3_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS 2-input NOR, drive 1 (CDL written as source)
.SUBCKT nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS 3-input NOR, drive 1 (CDL written as source)
.SUBCKT nor3_x1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.77u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.77u l=0.13u ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=0.77u l=0.13u ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 p2 B p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y C p2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* CMOS OR-AND-INVERT Y = !((A1 | A2) & B1), drive 1 (CDL written as source)
.SUBCKT oai21_x1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Y B1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y A2 p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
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
* Budrift SI cell: si_cascode_bias  (the cascode PMOS source of V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), fig. 3.3.b)
* Two reference currents I are drawn out of VBP and VBPC.
* Branch 1: MP0 (gate VBP, the M3 copy) + MP1 (cascode, gate VBPC),
*           VBP = drain of MP1 (low-voltage cascode diode).
* Branch 2: MP2, diode of W/L = 1/8.4 of MP1 (1.0/0.5): VBPC low enough that the
* cascoded slices' short cascode (2.0/0.13, issue 16) leaves M3 saturated at ss 27 C.
* MCD: NMOS gate capacitor VBPC to VSS (the cascode gates' coupled charge returns to VSS).
************************************************************************
.SUBCKT si_cascode_bias VBP VBPC VDD VSS
*.PININFO VBP:B VBPC:B VDD:B VSS:B
MP0 NC VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP1 VBP VBPC NC VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP2 VBPC VBPC VDD VDD sg13_lv_pmos m=1 w=1u l=0.5u ng=1
MCD VSS VBPC VSS VSS sg13_lv_nmos m=1 w=4.8u l=3u ng=3
.ENDS

************************************************************************
* Budrift SI cell: si_dco_bank_hi
* DCO bias bank, high half: weighted branches x4 (MN2/MS2) and x8 (MN3/MS3)
* with the switch in the mirror's source (net Sk = strap), 2/6 of the PMOS
* diode on VBP. Mirror gates on the Metal3 line IREF.
************************************************************************
.SUBCKT si_dco_bank_hi IREF B2 B3 VBP VDD VSS
*.PININFO IREF:I B2:I B3:I VBP:B VDD:B VSS:B
MN2 VBP IREF S2 VSS sg13_lv_nmos m=1 w=4u l=1u ng=4
MN3 VBP IREF S3 VSS sg13_lv_nmos m=1 w=8u l=1u ng=8
MS2 S2 B2 VSS VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=4
MS3 S3 B3 VSS VSS sg13_lv_nmos m=1 w=8u l=0.13u ng=8
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.8u l=0.5u ng=2
.ENDS

************************************************************************
* Budrift SI cell: si_dco_bank_lo
* DCO bias bank, low half: reference diode MNR (IREF), base branch MNB
* (2 Iu), weighted branches x1 (MN0/MS0) and x2 (MN1/MS1) with the switch in
* the mirror's source (net Sk = strap), 4/6 of the PMOS diode on VBP.
************************************************************************
.SUBCKT si_dco_bank_lo IREF B0 B1 VBP VDD VSS
*.PININFO IREF:I B0:I B1:I VBP:B VDD:B VSS:B
MNR IREF IREF VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MNB VBP IREF VSS VSS sg13_lv_nmos m=1 w=2u l=1u ng=2
MN0 VBP IREF S0 VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MN1 VBP IREF S1 VSS sg13_lv_nmos m=1 w=2u l=1u ng=2
MS0 S0 B0 VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MS1 S1 B1 VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=5.6u l=0.5u ng=4
.ENDS

************************************************************************
* Budrift SI cell: si_inv_f1
* SI inverter, fanout 1
* CDL written as source (pre-layout sizes, char/si). Bias I = 20 uA per branch.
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
* Budrift SI cell: si_inv_f1c
* SI inverter, fanout 1, cascoded PMOS current source (issue 16). CDL written as source.
* Bias I = 20 uA per output branch; VBP and VBPC from si_cascode_bias.
* per input: diode M1, mirror(s) K=(W/L)2/(W/L)1=1.5, keeper (gate OUT) for NML > 0;
* per output: M3 from VBP (drain NCk), cascode MPCk (gate VBPC) from NCk to the output.
************************************************************************
.SUBCKT si_inv_f1c IN OUT VBP VBPC VDD VSS
*.PININFO IN:I OUT:O VBP:I VBPC:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=1.35u l=0.13u ng=1
MNK IN OUT VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP0 NC VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MPC0 OUT VBPC NC VDD sg13_lv_pmos m=1 w=2.0u l=0.13u ng=2
.ENDS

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

************************************************************************
* Budrift SI cell: si_inv_f2c
* SI inverter, fanout 2, cascoded PMOS current sources (issue 16). CDL written as source.
* Bias I = 20 uA per output branch; VBP and VBPC from si_cascode_bias.
* per input: diode M1, mirror(s) K=(W/L)2/(W/L)1=1.5, keeper (gate OUT1) for NML > 0;
* per output: M3 from VBP (drain NCk), cascode MPCk (gate VBPC) from NCk to the output.
************************************************************************
.SUBCKT si_inv_f2c IN OUT1 OUT2 VBP VBPC VDD VSS
*.PININFO IN:I OUT1:O OUT2:O VBP:I VBPC:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MN1 OUT1 IN VSS VSS sg13_lv_nmos m=1 w=1.35u l=0.13u ng=1
MN2 OUT2 IN VSS VSS sg13_lv_nmos m=1 w=1.35u l=0.13u ng=1
MNK IN OUT1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP0 NC1 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MPC0 OUT1 VBPC NC1 VDD sg13_lv_pmos m=1 w=2.0u l=0.13u ng=2
MP1 NC2 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MPC1 OUT2 VBPC NC2 VDD sg13_lv_pmos m=1 w=2.0u l=0.13u ng=2
.ENDS

************************************************************************
* Budrift SI cell: si_inv_f3
* SI inverter, fanout 3
* CDL written as source (pre-layout sizes, char/si). Bias I = 20 uA per branch.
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

************************************************************************
* Budrift SI cell: si_iv
* I-V translator (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.4.2): M1 diode, M2 mirror K=3, M3 PMOS source I.
* I_IN = I_H -> OUT = V_OL, I_IN = I_L -> OUT = VDD.
************************************************************************
.SUBCKT si_iv IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 IN IN VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=2
MN1 OUT IN VSS VSS sg13_lv_nmos m=1 w=6.0u l=0.13u ng=6
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_latch_rs
* SI RS latch (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), fig. 4.10): cross-coupled SI NOR2 cores at I/6, outputs mirrored x9.
* qi = NOR(R,qbi), qbi = NOR(S,qi), Q = NOT(qbi), QB = NOT(qi). S=R=1 forbidden (Q=QB=I_H).
************************************************************************
.SUBCKT si_latch_rs S R Q QB VBP VDD VSS
*.PININFO S:I R:I Q:O QB:O VBP:I VDD:B VSS:B
MNDR R R VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNR qi R VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MNDX qbi qbi VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MNX qi qbi VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNXO Q qbi VSS VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=3
MPQI qi VBP VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.5u ng=1
MPQ Q VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MNDS S S VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNS qbi S VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MNDY qi qi VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MNY qbi qi VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNYO QB qi VSS VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=3
MPQBI qbi VBP VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.5u ng=1
MPQB QB VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_nor2_f1
* SI NOR2 fanout 1 (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.3). Bias I = 20 uA per output branch.
* per input: diode MNDx, mirrors MNxo (K=1.5) onto every output, keeper MNKx (gate OUT)
************************************************************************
.SUBCKT si_nor2_f1 A B OUT VBP VDD VSS
*.PININFO A:I B:I OUT:O VBP:I VDD:B VSS:B
MNDA A A VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNA1 OUT A VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKA A OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDB B B VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNB1 OUT B VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKB B OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP1 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_nor2_f1c
* SI NOR2, fanout 1, cascoded PMOS current source (issue 16). CDL written as source.
* Bias I = 20 uA per output branch; VBP and VBPC from si_cascode_bias.
* per input: diode M1, mirror(s) K=(W/L)2/(W/L)1=1.5, keeper (gate OUT) for NML > 0;
* per output: M3 from VBP (drain NCk), cascode MPCk (gate VBPC) from NCk to the output.
************************************************************************
.SUBCKT si_nor2_f1c A B OUT VBP VBPC VDD VSS
*.PININFO A:I B:I OUT:O VBP:I VBPC:I VDD:B VSS:B
MNDA A A VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MNA1 OUT A VSS VSS sg13_lv_nmos m=1 w=1.35u l=0.13u ng=1
MNKA A OUT VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MNDB B B VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
MNB1 OUT B VSS VSS sg13_lv_nmos m=1 w=1.35u l=0.13u ng=1
MNKB B OUT VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP0 NC VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MPC0 OUT VBPC NC VDD sg13_lv_pmos m=1 w=2.0u l=0.13u ng=2
.ENDS

************************************************************************
* Budrift SI cell: si_nor2_f2
* SI NOR2 fanout 2 (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.3). Bias I = 20 uA per output branch.
* per input: diode MNDx, mirrors MNx1/MNx2 (K=1.5) onto OUT1/OUT2, keeper MNKx (gate OUT1)
************************************************************************
.SUBCKT si_nor2_f2 A B OUT1 OUT2 VBP VDD VSS
*.PININFO A:I B:I OUT1:O OUT2:O VBP:I VDD:B VSS:B
MNDA A A VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNA1 OUT1 A VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNA2 OUT2 A VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKA A OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDB B B VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNB1 OUT1 B VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNB2 OUT2 B VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKB B OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP1 OUT1 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP2 OUT2 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_nor3_f1
* SI NOR3 fanout 1 (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.3). Bias I = 20 uA per output branch.
* per input: diode MNDx, mirrors MNxo (K=1.5) onto every output, keeper MNKx (gate OUT)
************************************************************************
.SUBCKT si_nor3_f1 A B C OUT VBP VDD VSS
*.PININFO A:I B:I C:I OUT:O VBP:I VDD:B VSS:B
MNDA A A VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNA1 OUT A VSS VSS sg13_lv_nmos m=1 w=2.1u l=0.13u ng=2
MNKA A OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDB B B VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNB1 OUT B VSS VSS sg13_lv_nmos m=1 w=2.1u l=0.13u ng=2
MNKB B OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDC C C VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNC1 OUT C VSS VSS sg13_lv_nmos m=1 w=2.1u l=0.13u ng=2
MNKC C OUT VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP1 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_nor3_f2
* SI NOR3 fanout 2 (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.3). Bias I = 20 uA per output branch.
* per input: diode MNDx, mirrors MNx1/MNx2 (K=1.5) onto OUT1/OUT2, keeper MNKx (gate OUT1)
************************************************************************
.SUBCKT si_nor3_f2 A B C OUT1 OUT2 VBP VDD VSS
*.PININFO A:I B:I C:I OUT1:O OUT2:O VBP:I VDD:B VSS:B
MNDA A A VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNA1 OUT1 A VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNA2 OUT2 A VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKA A OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDB B B VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNB1 OUT1 B VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNB2 OUT2 B VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKB B OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MNDC C C VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MNC1 OUT1 C VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNC2 OUT2 C VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
MNKC C OUT1 VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP1 OUT1 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MP2 OUT2 VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

************************************************************************
* Budrift SI cell: si_vi
* V-I translator (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.4.1): IN high -> I_L, IN low -> I_H = bias I (20 uA).
************************************************************************
.SUBCKT si_vi IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
MN0 OUT IN VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MP0 OUT VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS

* tap: no devices (CDL written as source)
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Budrift CMOS cell: tbuf_c50f
* Tapered buffer (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), section 2.5), 3 stages 1 : 2.7 : 7.3 for C_L = 50 fF. Y = not A.
************************************************************************
.SUBCKT tbuf_c50f A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=2
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=3.0u l=0.13u ng=2
MN2 Y n2 VSS VSS sg13_lv_nmos m=1 w=5.4u l=0.13u ng=4
MP2 Y n2 VDD VDD sg13_lv_pmos m=1 w=8.1u l=0.13u ng=6
.ENDS

* Tie-high (CDL written as source)
.SUBCKT tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 lo lo VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 HI lo VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS

* Tie-low (CDL written as source)
.SUBCKT tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 hi hi VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN0 LO hi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS

************************************************************************
* Budrift SI cell: si_tdc_slice (CDL written as source)
* One TDC slice (issue 14): two inverting SI delay stages (non-inverting slice),
* a gated-D sampler (2 x si_nor2_f1 + si_inv_f1 -> si_latch_rs -> si_iv) whose
* STOP currents come from two si_vi on the CMOS line STOPN (active low), and the
* slice's own bias diode si_bias on VBP (the line's reference is N x I0).
* IN/OUT: the delay chain (SI current); D: thermometer bit (CMOS, high = the
* start edge passed OUT before STOPN fell).
************************************************************************
.SUBCKT si_tdc_slice IN OUT STOPN D VBP VDD VSS
*.PININFO IN:I OUT:O STOPN:I D:O VBP:B VDD:B VSS:B
XA IN M VBP VDD VSS si_inv_f1
XINV M OUT A B VBP VDD VSS si_inv_f3
XVS STOPN SS VBP VDD VSS si_vi
XNS A SS S VBP VDD VSS si_nor2_f1
XIX B C VBP VDD VSS si_inv_f1
XVR STOPN SR VBP VDD VSS si_vi
XNR C SR R VBP VDD VSS si_nor2_f1
XLAT S R Q QB VBP VDD VSS si_latch_rs
XIV Q D VBP VDD VSS si_iv
XBIAS VBP VDD VSS si_bias
.ENDS

************************************************************************
* Budrift SI cell: si_dco_stage (CDL written as source)
* One stage of the quiet ring DCO (issue 14): an SI inverter of fanout 1
* whose IN and OUT reach the slice's left and right edges on Metal4, so N
* abutted stages are a delay chain (a ring closes with one wire back).
* Biased by the VBP line (the DCO bank sets its current: (2 + code) Iu).
* IN/OUT: SI current (logic 1 = the bias current I into the next IN).
************************************************************************
.SUBCKT si_dco_stage IN OUT VBP VDD VSS
*.PININFO IN:I OUT:O VBP:I VDD:B VSS:B
XA IN OUT VBP VDD VSS si_inv_f1
.ENDS

************************************************************************
* Budrift SI cell: si_bbpd (CDL written as source)
* SI bang-bang phase detector slice (issue 14): clocks A and B (CMOS) ->
* two V-I translators (inverting: a low clock gives I) -> S and R of the
* SI RS latch; the first clock to rise decides it; Q and QB -> two I-V
* translators (inverting) -> UP (A led) and DN (B led), CMOS, valid while
* both clocks are high, both 0 while both are low.  Its own bias diode
* si_bias on VBP (draw 20 uA out of VBP).
************************************************************************
.SUBCKT si_bbpd A B UP DN VBP VDD VSS
*.PININFO A:I B:I UP:O DN:O VBP:B VDD:B VSS:B
XVA A S VBP VDD VSS si_vi
XVB B R VBP VDD VSS si_vi
XL S R Q QB VBP VDD VSS si_latch_rs
XIU Q UP VBP VDD VSS si_iv
XID QB DN VBP VDD VSS si_iv
XB VBP VDD VSS si_bias
.ENDS

************************************************************************
* Budrift cell: pfd (CDL written as source)
* Static-CMOS phase-frequency detector (issue 14): two edge-triggered
* D flip-flops with D tied high (6-NAND form, each NAND3 written as
* NAND2(NOT(NAND2(a, b)), c)), clocked by A (-> UP) and B (-> DN), both
* cleared (active-low CN) by CN = NAND(uq, dq) of their own Q, delayed by
* two inverters (the clear outlasts a flip-flop's settling); the outputs
* UP = NOT(uqn), DN = NOT(dqn) keep the output load out of the reset loop.
* UP rises on A's rising edge, DN on B's; when both are set both are reset.
* Net prefix u: the UP flip-flop, d: the DN flip-flop.
************************************************************************
.SUBCKT pfd A B UP DN VDD VSS
*.PININFO A:I B:I UP:O DN:O VDD:B VSS:B
XuG4 ug3 CN ug4 VDD VSS nand2_x1
XuG1 ug4 ug2 ug1 VDD VSS nand2_x1
XuA2 ug1 A ua2 VDD VSS nand2_x1
XuI2 ua2 ua2b VDD VSS inv_x1
XuG2 ua2b CN ug2 VDD VSS nand2_x1
XuA3 ug2 A ua3 VDD VSS nand2_x1
XuI3 ua3 ua3b VDD VSS inv_x1
XuG3 ua3b ug4 ug3 VDD VSS nand2_x1
XuAQ ug3 CN uaq VDD VSS nand2_x1
XuIQ uaq uaqb VDD VSS inv_x1
XuQN uaqb uq uqn VDD VSS nand2_x1
XuQ ug2 uqn uq VDD VSS nand2_x1
XuO uqn UP VDD VSS inv_x1
XRST uq dq rst VDD VSS nand2_x1
XRD1 rst rstb VDD VSS inv_x1
XRD2 rstb CN VDD VSS inv_x1
XdG4 dg3 CN dg4 VDD VSS nand2_x1
XdG1 dg4 dg2 dg1 VDD VSS nand2_x1
XdA2 dg1 B da2 VDD VSS nand2_x1
XdI2 da2 da2b VDD VSS inv_x1
XdG2 da2b CN dg2 VDD VSS nand2_x1
XdA3 dg2 B da3 VDD VSS nand2_x1
XdI3 da3 da3b VDD VSS inv_x1
XdG3 da3b dg4 dg3 VDD VSS nand2_x1
XdAQ dg3 CN daq VDD VSS nand2_x1
XdIQ daq daqb VDD VSS inv_x1
XdQN daqb dq dqn VDD VSS nand2_x1
XdQ dg2 dqn dq VDD VSS nand2_x1
XdO dqn DN VDD VSS inv_x1
.ENDS
