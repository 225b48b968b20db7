* fill_2: no devices (hand-written)
.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
