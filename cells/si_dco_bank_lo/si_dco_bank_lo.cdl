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
