************************************************************************
* vulpes-shift  dtsaff_1
* Double-tail latch-type sense amplifier (small input tail M9, wide latch
* tail M12, M10/M11 clamp the outputs while CLK is low) and a NOR SR latch
* with output inverters. Q follows sign(INP-INN) at the rising CLK edge.
************************************************************************
.SUBCKT dtsaff_1 INP INN CLK Q QN VDD VSS
*.PININFO INP:I INN:I CLK:I Q:O QN:O VDD:B VSS:B
* clock inverter for the latch tail
MN0 clkb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 clkb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* input stage: pair on the small tail M9, precharge M7/M8 on the Di nodes
M9 tailn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
M1 dip INP tailn VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
M2 din INN tailn VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
M7 dip CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
M8 din CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* latch stage: wide tail M12 (two fingers), cross-coupled pair, clamps
M12A tailp clkb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
M12B tailp clkb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
M3 outp outn tailp VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
M4 outn outp tailp VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
M5 outp outn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
M6 outn outp VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
M10 outp dip VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
M11 outn din VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* SR latch: qi = NOR(outn, qni), qni = NOR(outp, qi)
MN1 qi outn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 qi qni VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 x1 qni VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 qi outn x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 qni outp VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 qni qi VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 x2 qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 qni outp x2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverters
MN5 Q qni VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Q qni VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 QN qi VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 QN qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
