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
