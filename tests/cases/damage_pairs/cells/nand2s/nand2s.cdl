* a gate case of the swap damage's choice: ports only
.SUBCKT nand2s A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS
