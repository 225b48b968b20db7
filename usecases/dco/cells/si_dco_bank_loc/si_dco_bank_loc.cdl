************************************************************************
* Budrift usecases/dco: si_dco_bank_loc, cascoded DCO bias bank, low half (issue 16)
* Iu enters VBN: MNT diode over the reference diode MNR (IREF line).
* Base (2 Iu), B0 (x1), B1 (x2) mirror branches (switch MSk in the source)
* drain on DL; the NMOS cascode MCL (gate VBN) carries them to VBP;
* MPD: 4 of the 6 fingers of the VBP diode. CDL written as source.
************************************************************************
.SUBCKT si_dco_bank_loc IREF VBN B0 B1 VBP VDD VSS
*.PININFO IREF:I VBN:I B0:I B1:I VBP:B VDD:B VSS:B
MNR IREF IREF VSS VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MNT VBN VBN IREF VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=2
MNB DL IREF VSS VSS sg13_lv_nmos m=1 w=2u l=1u ng=2
MN0 DL IREF S0 VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MN1 DL IREF S1 VSS sg13_lv_nmos m=1 w=2u l=1u ng=2
MS0 S0 B0 VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MS1 S1 B1 VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=2
MCL VBP VBN DL VSS sg13_lv_nmos m=1 w=4u l=0.5u ng=4
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=5.6u l=0.5u ng=4
.ENDS
