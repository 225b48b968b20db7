************************************************************************
* Budrift usecases/dco: si_dco_vbpc, the VBPC line of the cascoded DCO (issue 16)
* MNC: 4 x the bank's IREF reference (1.0/1.0), cascoded by MNCC (gate VBN),
* sinks 4 Iu out of the PMOS diode MPV (1.0/0.5): VBPC = VDD - VSG(MPV).
* MCB: VBP decoupling MOS cap. CDL written as source.
************************************************************************
.SUBCKT si_dco_vbpc IREF VBN VBP VBPC VDD VSS
*.PININFO IREF:I VBN:I VBP:B VBPC:B VDD:B VSS:B
MNC XC IREF VSS VSS sg13_lv_nmos m=1 w=4u l=1u ng=4
MNCC VBPC VBN XC VSS sg13_lv_nmos m=1 w=1u l=0.5u ng=1
MPV VBPC VBPC VDD VDD sg13_lv_pmos m=1 w=1u l=0.5u ng=1
MCB VDD VBP VDD VDD sg13_lv_pmos m=1 w=1u l=1u ng=1
.ENDS
