************************************************************************
* vulpes-shift  isolo_1
* Isolation cell, output clamped to 0: X = A & !ISO.
* An AND2 on A and the inverted ISO: isob = !ISO, y = NAND(A, isob),
* X = !y. A drives the NAND transistor next to y, as in sg13g2_and2_1.
************************************************************************
.SUBCKT isolo_1 A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
* ISO inverter
MNI isob ISO VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI isob ISO VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* NAND: y = !(A & isob)
MN0 y A n1 VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN1 n1 isob VSS VSS sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MP0 y A VDD VDD sg13_lv_pmos m=1 w=940.00n l=130.00n ng=1
MP1 y isob VDD VDD sg13_lv_pmos m=1 w=940.00n l=130.00n ng=1
* output inverter
MN2 X y VSS VSS sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
MP2 X y VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
.ENDS
