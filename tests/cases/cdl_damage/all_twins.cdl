* every transistor has a parallel twin
.SUBCKT cellx A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MA Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MB Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MC Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MD Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
