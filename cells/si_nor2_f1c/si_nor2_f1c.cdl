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
