* the layout's order over two lines, in lower case
.subckt isolo_1 a iso
+ x vdd vss
MN2 x y vss vss sg13_lv_nmos m=1 w=760.00n l=130.00n ng=1
.ends
