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
