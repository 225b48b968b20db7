************************************************************************
* Budrift cell: pfd (CDL written as source)
* Static-CMOS phase-frequency detector (issue 14): two edge-triggered
* D flip-flops with D tied high (6-NAND form, each NAND3 written as
* NAND2(NOT(NAND2(a, b)), c)), clocked by A (-> UP) and B (-> DN), both
* cleared (active-low CN) by CN = NAND(uq, dq) of their own Q, delayed by
* two inverters (the clear outlasts a flip-flop's settling); the outputs
* UP = NOT(uqn), DN = NOT(dqn) keep the output load out of the reset loop.
* UP rises on A's rising edge, DN on B's; when both are set both are reset.
* Net prefix u: the UP flip-flop, d: the DN flip-flop.
************************************************************************
.SUBCKT pfd A B UP DN VDD VSS
*.PININFO A:I B:I UP:O DN:O VDD:B VSS:B
XuG4 ug3 CN ug4 VDD VSS nand2_x1
XuG1 ug4 ug2 ug1 VDD VSS nand2_x1
XuA2 ug1 A ua2 VDD VSS nand2_x1
XuI2 ua2 ua2b VDD VSS inv_x1
XuG2 ua2b CN ug2 VDD VSS nand2_x1
XuA3 ug2 A ua3 VDD VSS nand2_x1
XuI3 ua3 ua3b VDD VSS inv_x1
XuG3 ua3b ug4 ug3 VDD VSS nand2_x1
XuAQ ug3 CN uaq VDD VSS nand2_x1
XuIQ uaq uaqb VDD VSS inv_x1
XuQN uaqb uq uqn VDD VSS nand2_x1
XuQ ug2 uqn uq VDD VSS nand2_x1
XuO uqn UP VDD VSS inv_x1
XRST uq dq rst VDD VSS nand2_x1
XRD1 rst rstb VDD VSS inv_x1
XRD2 rstb CN VDD VSS inv_x1
XdG4 dg3 CN dg4 VDD VSS nand2_x1
XdG1 dg4 dg2 dg1 VDD VSS nand2_x1
XdA2 dg1 B da2 VDD VSS nand2_x1
XdI2 da2 da2b VDD VSS inv_x1
XdG2 da2b CN dg2 VDD VSS nand2_x1
XdA3 dg2 B da3 VDD VSS nand2_x1
XdI3 da3 da3b VDD VSS inv_x1
XdG3 da3b dg4 dg3 VDD VSS nand2_x1
XdAQ dg3 CN daq VDD VSS nand2_x1
XdIQ daq daqb VDD VSS inv_x1
XdQN daqb dq dqn VDD VSS nand2_x1
XdQ dg2 dqn dq VDD VSS nand2_x1
XdO dqn DN VDD VSS inv_x1
.ENDS
