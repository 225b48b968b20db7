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
