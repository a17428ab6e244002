# dtsaff_1: double-tail sense-amplifier flip-flop, 39 sites.
#
# The cell is mirror-symmetric about its centre column C: a decision of
# +-1 mV cannot afford more than ~0.02 fF of difference between the two
# Di nodes or ~0.1 fF between the latch outputs, so each half is drawn by
# the same code, mirrored. From the centre outwards, per half:
#   cross-coupled pair M5/M3 | M6/M4 with a wide-tail finger M12
#   clamp M10 | M11, input transistor M1 | M2, precharge M7 | M8,
#   half of the small tail M9 (two in series), half of the clock inverter,
#   buffer of the latch output, NAND of the SR latch, output inverter
#   (QN on the left, Q on the right).
# The buffers keep the SR latch, whose loading depends on its state, off
# the latch outputs: without them each decision leans on the last one.
# Metal1 and poly wire each half; Metal2 risers take the long nets up to
# Metal3 lines across the cell, the switching q lines lowest and apart:
#   0.60 sqp  1.02 sqn  1.44 tailn  1.86 outp | outn  2.28 CLK  2.70 clkb
# Metal2 and Metal3 keep 0.45 um from the rails, where a block's power
# grid drops its via stacks.
package require vulpes_layout
vs::cell dtsaff_1 {
    title     "Double-tail sense-amplifier flip-flop"
    kind      flipflop
    release   1
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins {
        INP {VDD "positive input of the sense amplifier"}
        INN {VDD "negative input of the sense amplifier"}
        CLK {VDD "clock: samples at the rising edge, resets the sense amplifier while low"}
        Q   {VDD "sign(INP - INN) taken at the last rising edge of CLK"}
        QN  {VDD "complement of Q"}
    }
    function   {Q IQ QN IQN}
    ff         {IQ IQN clocked_on CLK next_state INP}
    complement {INN INP}
    sense      {INP INN}
    compare    {sg13g2_dfrbp_1 {INP D CLK CLK Q Q QN Q_N}}
    footprint  dtsaff
    description {
A clocked differential input: at the rising edge of CLK the double-tail
latch-type sense amplifier decides the sign of INP - INN, and an SR latch
holds the decision on Q (QN its complement) until the next rising edge.
While CLK is low the sense amplifier resets (its outputs are clamped low)
and the latch keeps Q. In a digital block INN is the inverse of INP and the
cell stores INP, as its Liberty and Verilog models say. Driven with analog
levels it decides the sign of INP - INN: without mismatch it resolves
+-1 mV at a 0.9 V common mode (the decision bench); its offset is not
measured yet. With CLK held high and the data changed after the edge, the
Di node left floating drifts and half turns on a clamp against the latch:
the cell then draws microamperes, which its leakage figure averages in.
    }
    truth {
        {"INP - INN" CLK "Q next" "QN next"}
        {"> 0" rise 1 0}
        {"< 0" rise 0 1}
        {any "0, 1, fall" Q QN}
    }
}
vs::begin dtsaff_1 39 0.435
set C 35

# slot R in the current half, counted outwards from the centre
proc S {r} { global C sgn; expr {$C + $sgn*$r} }
# transistor strip between R1 and R2 (outer contacts) in the current half
proc strip {type r1 r2 w} {
    global C sgn
    set first [expr {$sgn > 0 ? $C+$r1 : $C-$r2}]
    vs::fet $type $first $w [expr {($r2-$r1)/2}]
}

# inverter from R (source, gate contact over it) to R+2 (output, both rows)
proc inverter {r wn wp} {
    strip nmos $r [expr {$r+2}] $wn
    strip pmos $r [expr {$r+2}] $wp
    vs::to_vss [S $r] $wn
    vs::to_vdd [S $r] $wp
    vs::pass [S [expr {$r+2}]]
    vs::gate [S [expr {$r+1}]] $wn $wp
    vs::jog L [S [expr {$r+1}]] [S $r]
    vs::pc [S $r] L
}

# One half. Its net names are those of the right half (left half in brackets):
# YO is the Metal3 height of this half's NAND output, YI of the other one's.
proc half {yo yi} {
    # cross-coupled pair and tail finger
    strip nmos 1 3 0.74                         ;# M6 outn | outp | VSS  (M5)
    strip pmos 1 5 1.0                          ;# M4 outn | outp | tailp, M12 tailp | clkb | VDD
    vs::to_vss [S 3] 0.74
    vs::to_vdd [S 5] 1.0
    vs::gate [S 2] 0.74 1.0
    vs::v1 [S 1] 0.75                           ;# outn (outp) joins nMOS and pMOS on Metal2
    vs::v1 [S 1] 2.50
    vs::m2v [S 1] 0.75 2.50
    vs::v2 [S 1] 1.86
    vs::poly_v [S 4] 1.83 [vs::pbot 1.0]        ;# clkb
    vs::jog H [S 4] [S 5]
    vs::pc [S 5] H
    vs::up [S 5] 1.98 2.70
    # clamp M11 (M10) and input transistor M2 (M1)
    strip nmos 5 7 0.74                         ;# M11 outn | din | VSS
    vs::to_vss [S 7] 0.74
    vs::route A [S 1] [S 5]                     ;# outn to the clamp
    vs::ngate [S 6] 0.74 L [S 7]
    strip nmos 9 11 0.74                        ;# M2 din | INN | tailn
    vs::ngate [S 10] 0.74 L [S 11]
    # din: clamp gate, input drain, precharge drain, all in Metal1
    vs::m1h L [S 7] [S 9]
    vs::strap [S 9] 0.57 2.13
    vs::m1h H [S 9] [S 13]
    vs::strap [S 13] 1.87 2.85                  ;# down from the pMOS drain
    # tail half: two M9 in series; precharge M8 shares the first gate
    strip nmos 13 17 0.3                        ;# tailn | CLK | x | CLK | VSS
    strip pmos 13 15 0.5                        ;# M8 din | CLK | VDD
    vs::nbar [S 11] [S 13]                      ;# tailn
    vs::up [S 13] 0.70 1.44
    vs::to_vss [S 17] 0.3
    vs::strap [S 15] 0.57 0.93                  ;# series node: Metal1 above its minimum area
    vs::to_vdd [S 15] 0.5
    vs::gate [S 14] 0.3 0.5
    vs::poly_v [S 16] [vs::ntop 0.3] 1.65
    vs::jog L [S 14] [S 15]
    vs::jog L [S 16] [S 15]
    vs::pc [S 15] L
    vs::m1h L [S 15] [S 17]
    vs::up [S 15] 1.50 2.28
    # clock inverter half: clkb
    inverter 19 0.37 0.5
    vs::up [S 19] 1.50 2.28
    vs::up [S 21] 2.70 2.70
    # buffer: outnb = not outn   [outpb = not outp]
    inverter 23 0.74 1.0
    vs::up [S 23] 1.50 1.86
    # NAND: sqn = not (outnb and sqp)   [sqp = not (outpb and sqn)]
    strip nmos 27 31 0.74                       ;# sqn | sqp | x | outnb | VSS
    strip pmos 27 31 1.0                        ;# sqn | sqp | VDD | outnb | sqn
    vs::to_vss [S 31] 0.74
    vs::to_vdd [S 29] 1.0
    vs::gate [S 28] 0.74 1.0
    vs::gate [S 30] 0.74 1.0
    vs::v1 [S 27] 0.75
    vs::v1 [S 27] 3.00
    vs::m2v [S 27] $yo 3.00
    vs::v2 [S 27] $yo
    vs::route F [S 27] [S 31]
    vs::pc [S 28] L
    vs::m1h L [S 28] [S 29]
    vs::up [S 29] 1.50 $yi
    vs::pc [S 30] H
    vs::m1h H [S 25] [S 30]                     ;# outnb from the buffer
    # output inverter: Q = not sqn   [QN = not sqp]
    inverter 33 0.74 1.0
    vs::up [S 33] 1.50 $yo
}

set sgn 1;  half 1.02 0.60
set sgn -1; half 0.60 1.02

# --- centre: the cross-coupling, point-symmetric ------------------------
vs::strap [expr {$C-1}] 0.57 1.65              ;# outp: nMOS drain up to band L,
vs::m1h L [expr {$C-1}] [expr {$C+2}]          ;#   across to the gate of M6/M4
vs::pc [expr {$C+2}] L
vs::strap [expr {$C+1}] 1.87 2.40              ;# outn: pMOS drain down to band H,
vs::m1h H [expr {$C-2}] [expr {$C+1}]          ;#   across to the gate of M5/M3
vs::pc [expr {$C-2}] H
vs::v1 [expr {$C-3}] 3.05                      ;# tailp joins the two tail fingers
vs::v1 [expr {$C+3}] 3.05
vs::rect metal2 [expr {[vs::x [expr {$C-3}]]-0.145}] 2.95 [expr {[vs::x [expr {$C+3}]]+0.145}] 3.15

# --- Metal3 lines ---------------------------------------------------------
vs::m3 0.60 [expr {$C-33}] [expr {$C+29}]      ;# sqp
vs::m3 1.02 [expr {$C-29}] [expr {$C+33}]      ;# sqn
vs::m3 1.44 [expr {$C-13}] [expr {$C+13}]      ;# tailn
vs::m3 1.86 [expr {$C-23}] [expr {$C-1}]       ;# outp
vs::m3 1.86 [expr {$C+1}] [expr {$C+23}]       ;# outn
vs::m3 2.28 [expr {$C-19}] [expr {$C+19}]      ;# CLK
vs::m3 2.70 [expr {$C-21}] [expr {$C+21}]      ;# clkb

# --- pins, in port order --------------------------------------------------
vs::pin INP [expr {$C-11}] input 1.35 1.65
vs::pin INN [expr {$C+11}] input 1.35 1.65
vs::pin CLK [expr {$C+17}] input 1.39 1.65
vs::pin Q [expr {$C+35}] output 0.57 3.17
vs::pin QN [expr {$C-35}] output 0.57 3.17
vs::finish
