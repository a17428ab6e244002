# isolo_1: isolation cell, X = A & !ISO, 6 sites.
#
# An AND2 whose second input is ISO inverted: isob = !ISO, y = NAND(A,
# isob), X = !y. The data arc A -> X keeps the two stages of
# sg13g2_and2_1 (A on the NAND transistor next to y, as there); ISO, a
# quasi-static control net of high fanout, takes three stages and sees one
# small inverter. (A NOR2 output with an inverter on A fits 5 sites, but
# its two series pMOS, one finger of at most 1.18 um each in this row,
# give about half the rise drive.) Columns, left to right, pMOS row over
# nMOS row:
#   0 X | 1 gate y | 2 VDD / VSS | 3 gate isob | 4 y / n1 | 5 gate A
#   | 6 VDD / y | 7 gate ISO (pMOS only) | 8 isob (pMOS)
# The ISO inverter's nMOS has no column: the nMOS row would need a
# diffusion break (7 sites). It stands turned, gate horizontal, right of
# the nMOS row; poly from the ISO column runs down its far side to it.
# Channel: band L holds the y and isob contacts and the isob bar to the
# inverter's drains, joined by a strap at the right edge; band H the A and
# ISO contacts (the pins). Metal2 takes y from its contact along band L
# down to the nMOS drain (column 6), and up beside it and across above
# band H to the pMOS drain (column 4), leaving the A contact free.
# X leaves the y contact room by a jog along the left edge.
package require vulpes_layout
vs::cell isolo_1 {
    title     "Isolation cell, output clamped to 0"
    kind      isolation
    release   1
    site      CoreSite
    supplies  {VDD primary_power VSS primary_ground}
    pins {
        A   {VDD "data input"}
        ISO {VDD "isolation enable: X is held at 0 while ISO is high"}
        X   {VDD "A while ISO is low, 0 while ISO is high"}
    }
    function  {X "(A&!ISO)"}
    isolation {enable ISO data A}
    compare   {sg13g2_and2_1 {A A ISO A X X}}
    footprint isolo
    description {
X follows A while ISO is low; while ISO is high X is clamped to 0 whatever A
does, so that a powered-down or undefined A cannot reach the logic after it.
    }
}

# device widths (um). The kit's generator draws rectangular diffusion, so
# where a strip steps from one width to another the device on the narrow
# side moves 0.03 right: its gate then keeps 0.07 from the wider diffusion.
set wn2 0.76                                ;# output nMOS N2 (top at 1.24, reaching down)
set wn  0.70                                ;# NAND nMOS N1, N0 (series)
set wp2 1.18                                ;# output pMOS P2 (bottom at 2.06)
set wp  0.94                                ;# NAND pMOS P1, P0
set wpi 0.42                                ;# ISO inverter pMOS PI
set wni 0.36                                ;# ISO inverter nMOS NI, turned

vs::begin isolo_1 6 0.255
set d [expr {0.03/$vs::PITCH}]
set d2 [expr {$wpi == $wp ? 0 : $d}]
# slot K: the NAND's slots (S) after the first step, PI's (T) after the second
proc S {k} { global d; expr {$k + $d} }
proc T {k} { global d d2; expr {$k + $d + $d2} }

# --- devices ----------------------------------------------------------------
# The output inverter spans more than the rows: N2 from 1.24 (0.11 under
# the y contact) down, P2 from 2.06 (the nWell's enclosure) up; a gate
# keeps 0.33 from the taps (pSD.i, pSD.j): N2 <= 0.76, P2 <= 1.24
set n2top 1.24
set p2bot 2.06
vs::fet_edge nmos 0 $wn2 1 [expr {$n2top-$wn2}] ;# N2       X | y | VSS
vs::fet nmos [S 2] $wn 2                    ;# N1, N0   VSS | isob | n1 | A | y
vs::fet_edge pmos 0 $wp2 1 [expr {$p2bot+$wp2}] ;# P2       X | y | VDD
vs::fet pmos [S 2] $wp 2                    ;# P1, P0   VDD | isob | y | A | VDD
vs::fet pmos [T 6] $wpi 1                   ;# PI       VDD | ISO | isob
# NI, turned, right of the nMOS strip: its active 0.21 from the strip's,
# its gate's end 0.07; 0.80 high, between the VSS taps and the channel
set xni [expr {[vs::x [S 6]] + 0.40 + $wni/2.0}]
set yni 0.80
vs::fet_turned nmos $xni $yni $wni
set ysn [expr {$yni - 0.255}]               ;# its source (below) and drain (above)
set ydn [expr {$yni + 0.255}]

# --- supplies ---------------------------------------------------------------
vs::strap [expr {1 + [S 2]/2.0}] 0 [expr {min($n2top, [vs::ntop $wn])-$vs::CUT}]
vs::to_vdd [expr {1 + [S 2]/2.0}] $wp
vs::to_vdd [expr {([S 6] + [T 6])/2.0}] [expr {min($wp, $wpi)}]
vs::rect metal1 [expr {$xni-0.08}] 0 [expr {$xni+0.08}] [expr {$ysn+0.13}]

# --- gates ------------------------------------------------------------------
vs::poly_v 1 $n2top $p2bot                  ;# y
vs::gate [S 3] $wn $wp                      ;# isob
vs::gate [S 5] $wn $wp                      ;# A
vs::poly_v [T 7] 1.40 [vs::pbot $wpi]       ;# ISO, pMOS only
# Contacts: y and isob in band L (band H is under the output pMOS), A and
# ISO in band H. The y contact keeps 0.18 above the X contact below it;
# its Metal1 reaches right to a via (and leaves X room on the left).
set x1 [vs::x 1]
set yy [expr {max(1.35, $n2top + 0.11)}]
set yl [expr {$yy + 0.15}]
vs::rect poly [expr {$x1-0.15}] $yy [expr {$x1+0.15}] [expr {$yy+0.30}]
vs::rect pc [expr {$x1-0.08}] [expr {$yy+0.07}] [expr {$x1+0.08}] [expr {$yy+0.23}]
vs::rect metal1 [expr {$x1-0.08}] $yy [expr {$x1+0.19}] [expr {$yy+0.35}]
vs::pc [S 3] L
vs::pc [S 5] H
vs::pc [T 7] H
# ISO on to the turned nMOS: band L, right past it, down its far side
set xv [expr {$xni + $wni/2.0 + 0.135}]
vs::rect poly [expr {[vs::x [T 7]]-0.065}] 1.40 [expr {$xv+0.065}] 1.53
vs::rect poly [expr {$xv-0.065}] [expr {$yni-0.065}] [expr {$xv+0.065}] 1.53

# --- y: Metal2 from its contact along band L, down to the nMOS drain and
# up to the pMOS drain (Metal2 keeps 0.45 from the rails, as in dtsaff_1)
set xvia [expr {$x1 + 0.08}]
vs::rect via1 [expr {$xvia-0.10}] [expr {$yl-0.10}] [expr {$xvia+0.10}] [expr {$yl+0.10}]
vs::rect metal2 [expr {$xvia-0.145}] [expr {$yl-0.10}] [expr {[vs::x [S 6]]+0.10}] [expr {$yl+0.10}]
vs::m2v [S 6] 0.82 $yl
vs::v1 [S 6] 0.82
# up at the y contact and across to the top of the pMOS drain: the Metal2
# stays clear of the A contact, where the router drops its via and rises
# to Metal3 (the bar 0.45 from the VDD rail, as in dtsaff_1)
set yp 2.95
vs::rect metal2 [expr {$xvia-0.10}] [expr {$yl-0.10}] [expr {$xvia+0.10}] [expr {$yp+0.10}]
vs::rect metal2 [expr {$xvia-0.10}] [expr {$yp-0.10}] [expr {[vs::x [S 4]]+0.10}] [expr {$yp+0.10}]
vs::v1 [S 4] $yp

# --- isob: band L from its contact to a strap at the right edge joining
# the two inverter drains (0.18 from the ISO contact)
set xs1 [expr {[vs::x [T 7]]+0.16+0.18}]
set xs2 [expr {$xs1+0.23}]
vs::rect metal1 [expr {[vs::x [S 3]]-0.15}] 1.39 $xs2 1.65
vs::rect metal1 [expr {$xni-0.08}] [expr {$ydn-0.13}] $xs2 [expr {$ydn+0.13}]
vs::rect metal1 $xs1 [expr {$ydn-0.13}] $xs2 [expr {[vs::pbot $wpi]+0.40}]

# --- X: the contact column, around the y contact along the left edge
vs::rect metal1 0.09 [expr {$n2top-0.30}] [expr {$x1-0.26}] [expr {$p2bot+0.30}]

# --- pins, in port order -------------------------------------------------------
vs::pin A [S 5] input 1.83 2.13
vs::pin ISO [T 7] input 1.83 2.13
vs::pin X 0 output [expr {$p2bot+0.07}] [expr {$p2bot+$wp2-0.07}]
vs::finish
