magic
tech ihp-sg13g2
<< labels >>
rlabel metal1 286 366 338 426 0 A
port 1 nsew signal input
rlabel metal1 394 366 446 426 0 ISO
port 1 nsew signal input
rlabel metal1 25 426 77 634 0 X
port 3 nsew signal output
<< end >>
