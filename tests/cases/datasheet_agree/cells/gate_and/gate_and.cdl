* gate_and: the datasheet_agree cases' AND gate (a declaration only)
.SUBCKT gate_and A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
