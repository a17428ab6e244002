magic
tech ihp-sg13g2
<< labels >>
rlabel metal1 286 366 338 426 0 A
port 1 nsew signal input
rlabel metal1 394 366 446 426 0 ISO
port 2 nsew signal input
rlabel metal1 25 426 77 634 0 X
port 3 nsew signal output
rlabel metal1 0 712 576 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 576 44 0 VSS
port 5 nsew ground bidirectional abutment
<< end >>
