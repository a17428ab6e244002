************************************************************************
* vulpes-shift  dtsaff_1
* Double-tail latch-type sense amplifier (small input tail M9, wide latch
* tail M12, M10/M11 clamp the outputs while CLK is low), buffers and a NAND
* SR latch with output inverters. Q follows sign(INP-INN) at the rising CLK edge.
************************************************************************
.SUBCKT dtsaff_1 INP INN CLK Q QN VDD VSS
*.PININFO INP:I INN:I CLK:I Q:O QN:O VDD:B VSS:B
* clock inverter for the latch tail, one half on each side of the cell
MN0A clkb CLK VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN0B clkb CLK VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP0A clkb CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP0B clkb CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* input stage: pair on the small tail M9, precharge M7/M8 on the Di nodes
* M9 as two halves of two devices in series (one per side of the cell)
M9A tailn CLK t9a VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M9B t9a CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M9C tailn CLK t9c VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M9D t9c CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M1 dip INP tailn VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
M2 din INN tailn VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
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
* buffers keep the SR latch's state-dependent load off the latch outputs
MN7 outpb outp VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 outpb outp VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN8 outnb outn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 outnb outn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* SR latch: sqp = NAND(outpb, sqn), sqn = NAND(outnb, sqp)
MN1 sqp sqn xsp VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 xsp outpb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 sqp sqn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP2 sqp outpb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN3 sqn sqp xsn VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 xsn outnb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 sqn sqp VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 sqn outnb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* output inverters
MN5 Q sqn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Q sqn VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN6 QN sqp VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 QN sqp VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
