magic
tech ihp-sg13g2
<< labels >>
rlabel metal1 286 366 338 426 0 A
rlabel metal1 394 366 446 426 0 ISO
<< end >>
