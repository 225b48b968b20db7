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
