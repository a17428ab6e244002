* gate_ff: the datasheet_agree cases' flip-flop (a declaration only)
.SUBCKT gate_ff DP DN CK Q QN VDD VSS
*.PININFO DP:I DN:I CK:I Q:O QN:O VDD:B VSS:B
.ENDS
