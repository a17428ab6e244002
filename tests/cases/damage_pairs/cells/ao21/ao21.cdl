* a gate case of the swap damage's choice: ports only
.SUBCKT ao21 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
.ENDS
