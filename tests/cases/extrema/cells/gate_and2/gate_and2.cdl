* gate_and2: the extrema cases' AND
.SUBCKT gate_and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 nb B n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 nb A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 nb B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN3 Y nb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Y nb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
