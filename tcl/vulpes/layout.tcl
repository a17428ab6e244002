# vulpes-shift layout procedures for Magic (ihp-sg13g2 tech, units: um).
#
# A cell is drawn on a column grid: slot s sits at x = X0 + 0.255*s, the
# contact-to-contact pitch of the kit's generated transistors. Even slots
# hold diffusion contacts, odd slots gates (or a diffusion break). nMOS
# stand on the VSS side, pMOS hang from the VDD side, and between them the
# channel holds two rows of gate contacts (bands L and H). Short Metal2
# runs use five horizontal tracks, A over the nMOS contacts, L and H over
# the two bands, E and F over the pMOS contacts; long nets rise on Metal2
# (vs::up) to Metal3 lines (vs::m3).
#
# A cell source opens with its declaration (tcl/vulpes/decl.tcl), which
# the layout build ignores, and reads like a floorplan:
#   vs::cell dtsaff_1 {...}
#   vs::begin dtsaff_1 39 0.435           ;# width in sites, slot 0
#   vs::fet nmos 4 0.74 1                 ;# devices
#   vs::to_vss 8 0.3                      ;# wires
#   vs::ngate 5 0.74 L 4
#   vs::pin INP 4 input 1.35 1.65         ;# pins
#   vs::finish

package provide vulpes_layout 1.0

namespace eval vs {
    variable H      3.78   ;# row height of sg13g2_stdcell
    variable SITE   0.48   ;# CoreSite width
    variable PITCH  0.255  ;# slot pitch
    variable NBOT   0.50   ;# nMOS active bottom
    variable PTOP   3.24   ;# pMOS active top
    variable CUT    0.07   ;# active edge to contact edge (generator)
    # gate-contact bands in the channel: {bottom top} of the 0.30 poly pad
    variable BAND   [dict create L {1.35 1.65} H {1.83 2.13}]
    # Metal2 track centres
    variable TRACK  [dict create A 0.75 L 1.50 H 1.98 E 2.55 F 3.00]
    variable cell ""
    variable width 0
    variable X0 0
    variable pins {}
}

# The declaration is for the other steps (decl::read); here it only names the cell.
proc vs::cell {name body} { variable declared $name }

proc vs::x {s} { variable X0; variable PITCH; return [expr {$X0 + $PITCH*$s}] }
proc vs::band {b} { variable BAND; return [dict get $BAND $b] }
proc vs::track {t} { variable TRACK; return [dict get $TRACK $t] }
proc vs::ntop {w} { variable NBOT; return [expr {$NBOT + $w}] }
proc vs::pbot {w} { variable PTOP; return [expr {$PTOP - $w}] }

proc vs::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Start a cell SITES sites wide, slot 0 at X0. Devices are placed in a
# scratch cell and flattened into the real one by vs::finish.
proc vs::begin {name sites x0} {
    variable cell $name; variable width; variable X0 $x0; variable pins {}
    variable SITE
    set width [expr {$sites*$SITE}]
    snap internal
    cellname create ${name}_draw
    load ${name}_draw
    vs::rails
}

# Rails, taps and the nWell band as the kit's cells draw them: Metal1
# rails 0.44 wide on the cell edges, psd/nsd strips under them with a
# contact every site, nWell from 1.75 up past the VDD rail.
proc vs::rails {} {
    variable width; variable H; variable SITE
    vs::rect metal1 0 -0.22 $width 0.22
    vs::rect metal1 0 [expr {$H-0.22}] $width [expr {$H+0.22}]
    vs::rect psd 0 -0.15 $width 0.15
    vs::rect nwell -0.24 1.75 [expr {$width+0.24}] [expr {$H+0.39}]
    vs::rect nsd 0 [expr {$H-0.15}] $width [expr {$H+0.15}]
    for {set k 0} {$k < round($width/$SITE)} {incr k} {
        set xc [expr {$k*$SITE + $SITE/2}]
        vs::rect psc [expr {$xc-0.08}] -0.08 [expr {$xc+0.08}] 0.08
        vs::rect nsc [expr {$xc-0.08}] [expr {$H-0.08}] [expr {$xc+0.08}] [expr {$H+0.08}]
    }
}

# The kit generator's lv transistor TYPE, W wide with NF gates, without
# its vias; returns the cell's name.
proc vs::device {type w nf} {
    magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
}

# A transistor strip from the kit's generator: NF gates, first contact
# at SLOT, contacts on every even slot after it.
proc vs::fet {type slot w nf} {
    variable NBOT; variable PTOP
    vs::fet_edge $type $slot $w $nf [expr {$type eq "nmos" ? $NBOT : $PTOP}]
}

# A transistor strip like vs::fet whose outer edge is at EDGE instead of
# the row's (nMOS bottom, pMOS top): a device wider than the row allows,
# reaching towards the taps under the rail (its gate keeps 0.33 from them,
# pSD.i and pSD.j).
proc vs::fet_edge {type slot w nf edge} {
    set dev [vs::device $type $w $nf]
    set xc [vs::x [expr {$slot + $nf}]]
    set yc [expr {$type eq "nmos" ? $edge + $w/2.0 : $edge - $w/2.0}]
    box values $xc $yc $xc $yc
    getcell $dev child 0 0 parent [format %.3f $xc] [format %.3f $yc]
}

# A transistor from the kit's generator turned a quarter (gate horizontal,
# source and drain contacts below and above it), centred at X Y: for a
# small device that has no slot of its own in a row. Its contacts' Metal1
# is below the minimum area: the caller extends it.
proc vs::fet_turned {type x y w} {
    set dev [vs::device $type $w 1]
    set x [format %.3f $x]; set y [format %.3f $y]
    box values $x $y $x $y
    getcell $dev 90 child 0 0 parent $x $y
}

# Metal1 over a contact column, from Y1 to Y2 (0.26 wide, as generated).
proc vs::strap {slot y1 y2} {
    set x [vs::x $slot]
    vs::rect metal1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}
# nMOS contact (device width W) down to VSS; pMOS contact up to VDD.
proc vs::to_vss {slot w} { variable CUT; vs::strap $slot 0 [expr {[vs::ntop $w]-$CUT}] }
proc vs::to_vdd {slot w} { variable CUT; variable H; vs::strap $slot [expr {[vs::pbot $w]+$CUT}] $H }
# A column whose nMOS and pMOS contacts are one net, joined through the channel.
proc vs::pass {slot} { variable NBOT; variable PTOP; variable CUT
    vs::strap $slot [expr {$NBOT+$CUT}] [expr {$PTOP-$CUT}]
}

# Metal1 bar low in the nMOS row joining the contacts at S1 and S2
# (across diffusion breaks only: no contact may lie between them).
proc vs::nbar {s1 s2} {
    variable NBOT; variable CUT
    if {$s1 > $s2} { lassign [list $s1 $s2] s2 s1 }
    vs::rect metal1 [expr {[vs::x $s1]-0.13}] [expr {$NBOT+$CUT}] [expr {[vs::x $s2]+0.13}] [expr {$NBOT+$CUT+0.26}]
}
# Metal1 bar in band B from slot S1 to slot S2, 0.26 tall, inside the band.
proc vs::m1h {b s1 s2} {
    if {$s1 > $s2} { lassign [list $s1 $s2] s2 s1 }
    lassign [vs::band $b] y1 y2
    vs::rect metal1 [expr {[vs::x $s1]-0.15}] [expr {$y2-0.26}] [expr {[vs::x $s2]+0.15}] $y2
}

# Vertical poly at a gate slot.
proc vs::poly_v {slot y1 y2} {
    set x [vs::x $slot]
    vs::rect poly [expr {$x-0.065}] $y1 [expr {$x+0.065}] $y2
}
# Straight gate joining an nMOS (width WN) and a pMOS (width WP) in one slot.
proc vs::gate {slot wn wp} { vs::poly_v $slot [vs::ntop $wn] [vs::pbot $wp] }
# Poly in band B from gate slot G across to pad slot P (0.30 tall).
proc vs::jog {b g p} {
    lassign [vs::band $b] y1 y2
    set xs [list [expr {[vs::x $g]-0.065}] [expr {[vs::x $g]+0.065}] \
                 [expr {[vs::x $p]-0.15}] [expr {[vs::x $p]+0.15}]]
    set xs [lsort -real $xs]
    vs::rect poly [lindex $xs 0] $y1 [lindex $xs end] $y2
}
# Gate contact at slot with its centre at Y: poly 0.30 square, contact
# 0.16, Metal1 0.32 x 0.30 (above the 0.09 um2 minimum area).
proc vs::pc_at {slot y} {
    set x [vs::x $slot]
    vs::rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    vs::rect metal1 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
    vs::rect pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}
proc vs::pc {slot b} { lassign [vs::band $b] y1 y2; vs::pc_at $slot [expr {($y1+$y2)/2.0}] }

# nMOS-only gate at slot G (device width W) to a contact at pad slot P in band B.
proc vs::ngate {g w b p} {
    lassign [vs::band $b] y1 y2
    vs::poly_v $g [vs::ntop $w] $y2
    vs::jog $b $g $p
    vs::pc $p $b
}

# Via1 at slot on track T, with its Metal2 landing; the Metal1 under it
# must be drawn by the caller (strap, pad, riser or lane).
proc vs::via {slot t} {
    set x [vs::x $slot]; set y [vs::track $t]
    vs::rect via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    vs::rect metal2 [expr {$x-0.145}] [expr {$y-0.10}] [expr {$x+0.145}] [expr {$y+0.10}]
    vs::rect metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
}
# Metal2 on track T from via slot S1 to via slot S2.
proc vs::m2 {t s1 s2} {
    if {$s1 > $s2} { lassign [list $s1 $s2] s2 s1 }
    set y [vs::track $t]
    vs::rect metal2 [expr {[vs::x $s1]-0.145}] [expr {$y-0.10}] [expr {[vs::x $s2]+0.145}] [expr {$y+0.10}]
}
# Metal2 riser at slot from height Y1 to Y2 (via centres), 0.20 wide.
proc vs::m2v {slot y1 y2} {
    set x [vs::x $slot]
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    vs::rect metal2 [expr {$x-0.10}] [expr {$y1-0.145}] [expr {$x+0.10}] [expr {$y2+0.145}]
}
# Via1 at slot, height Y, for a Metal2 riser; the Metal1 patch encloses it.
proc vs::v1 {slot y} {
    set x [vs::x $slot]
    vs::rect via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    vs::rect metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
    vs::rect metal2 [expr {$x-0.10}] [expr {$y-0.145}] [expr {$x+0.10}] [expr {$y+0.145}]
}
# Via2 at slot, height Y, onto a Metal3 line; the Metal2 under it is the caller's.
proc vs::v2 {slot y} {
    set x [vs::x $slot]
    vs::rect via2 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
    vs::rect metal3 [expr {$x-0.145}] [expr {$y-0.10}] [expr {$x+0.145}] [expr {$y+0.10}]
}
# From Metal1 at (slot, Y1) up to a Metal3 line at Y2: via1, riser, via2.
# A riser shorter than the Metal2 minimum area (M2.d) is lengthened.
proc vs::up {slot y1 y2} {
    vs::v1 $slot $y1
    if {abs($y2-$y1) < 0.43} {
        set ym [expr {($y1+$y2)/2.0}]
        vs::m2v $slot [expr {$ym-0.215}] [expr {$ym+0.215}]
    } else {
        vs::m2v $slot $y1 $y2
    }
    vs::v2 $slot $y2
}
# Metal3 line at height Y from slot S1 to slot S2.
proc vs::m3 {y s1 s2} {
    if {$s1 > $s2} { lassign [list $s1 $s2] s2 s1 }
    vs::rect metal3 [expr {[vs::x $s1]-0.145}] [expr {$y-0.10}] [expr {[vs::x $s2]+0.145}] [expr {$y+0.10}]
}

# A net on track T: vias at every slot given, Metal2 between the outermost.
proc vs::route {t args} {
    foreach s $args { vs::via $s $t }
    set s [lsort -real $args]
    vs::m2 $t [lindex $s 0] [lindex $s end]
}

# Pins: signal pins label Metal1 at slot between Y1 and Y2; the label is
# placed by vs::finish in the flattened cell. Order = port order.
proc vs::pin {name slot dir y1 y2} {
    variable pins
    set x [vs::x $slot]
    lappend pins [list $name $dir signal [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2]
}

# Flatten into the real cell, then boundary, pins, rails as abutment
# pins, and the LEF properties.
proc vs::finish {} {
    variable cell; variable width; variable H; variable pins
    flatten $cell
    load $cell
    cellname delete ${cell}_draw
    property FIXED_BBOX "0 0 [format %.3f $width] $H"
    # pSD as the kit's cells draw it, over the tap row and the whole pMOS
    # row and 0.07 past both edges: Magic's own pSD ends short of the
    # edge, which leaves a pSD.b gap to any neighbour
    set xr [format %.3f [expr {$width + 0.07}]]
    property MASKHINTS_PSD "-0.07 -0.18 $xr 0.18 -0.07 1.76 $xr 3.60"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    lappend pins [list VDD inout power 0 [expr {$H-0.22}] $width [expr {$H+0.22}]]
    lappend pins [list VSS inout ground 0 -0.22 $width 0.22]
    set i 0
    foreach p $pins {
        lassign $p name dir use x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name c metal1
        port make [incr i]
        port class $dir
        port use $use
        if {$use ne "signal"} { port shape abutment }
    }
    select top cell
}
