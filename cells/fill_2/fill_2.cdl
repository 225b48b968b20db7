* fill_2: no devices (CDL written as source)
.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
