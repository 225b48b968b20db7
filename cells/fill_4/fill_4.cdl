* fill_4: no devices (hand-written)
.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
