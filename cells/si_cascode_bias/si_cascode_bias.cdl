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
