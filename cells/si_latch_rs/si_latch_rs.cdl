************************************************************************
* Budrift SI cell: si_latch_rs
* SI RS latch (V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991), fig. 4.10): cross-coupled SI NOR2 cores at I/6, outputs mirrored x9.
* qi = NOR(R,qbi), qbi = NOR(S,qi), Q = NOT(qbi), QB = NOT(qi). S=R=1 forbidden (Q=QB=I_H).
************************************************************************
.SUBCKT si_latch_rs S R Q QB VBP VDD VSS
*.PININFO S:I R:I Q:O QB:O VBP:I VDD:B VSS:B
MNDR R R VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNR qi R VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MNDX qbi qbi VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MNX qi qbi VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNXO Q qbi VSS VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=3
MPQI qi VBP VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.5u ng=1
MPQ Q VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
MNDS S S VSS VSS sg13_lv_nmos m=1 w=1.4u l=0.13u ng=1
MNS qbi S VSS VSS sg13_lv_nmos m=1 w=0.35u l=0.13u ng=1
MNDY qi qi VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MNY qbi qi VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNYO QB qi VSS VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=3
MPQBI qbi VBP VDD VDD sg13_lv_pmos m=1 w=1.4u l=0.5u ng=1
MPQB QB VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=0.5u ng=6
.ENDS
