************************************************************************
* Budrift usecases/dco: si_dco_bank_hic, cascoded DCO bias bank, high half (issue 16)
* B2 (x4), B3 (x8) mirror branches (switch MSk in the source) drain on DH;
* the NMOS cascode MCH (gate VBN) carries them to VBP;
* MPD: 2 of the 6 fingers of the VBP diode. CDL written as source.
************************************************************************
.SUBCKT si_dco_bank_hic IREF VBN B2 B3 VBP VDD VSS
*.PININFO IREF:I VBN:I B2:I B3:I VBP:B VDD:B VSS:B
MN2 DH IREF S2 VSS sg13_lv_nmos m=1 w=4u l=1u ng=4
MN3 DH IREF S3 VSS sg13_lv_nmos m=1 w=8u l=1u ng=8
MS2 S2 B2 VSS VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=4
MS3 S3 B3 VSS VSS sg13_lv_nmos m=1 w=8u l=0.13u ng=8
MCH VBP VBN DH VSS sg13_lv_nmos m=1 w=8u l=0.5u ng=8
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.8u l=0.5u ng=2
.ENDS
