* tap: no devices (hand-written)
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
