* a gate case of the swap damage's choice: ports only
.SUBCKT inv_a A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
