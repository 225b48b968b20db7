* fill_1: no devices (CDL written as source)
.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
