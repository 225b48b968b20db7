* fill_4: no devices (CDL written as source)
.SUBCKT fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
