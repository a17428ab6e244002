* the layout's order
.SUBCKT isolo_1 A ISO X VDD VSS
MN2 X y VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
.ENDS
