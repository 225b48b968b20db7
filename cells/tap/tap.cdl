* tap: no devices (CDL written as source)
.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
