* fill_1: no devices (hand-written)
.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
