# A copy of a LEF with one edit to one macro: the damaged LEF of test
# <cell>.damage_lef_pin and the inputs of the lef_layout gate cases,
# made from the built LEF when they run.
#
#   tclsh tests/lef_edit.tcl IN.lef OUT.lef CELL EDIT ARG...
#
#   off              the first RECT of the macro's first SIGNAL pin (of
#                    its first pin when it has none, e.g. a tap cell)
#                    moved 0.1 um clear of every shape of that pin on its
#                    layer, inside the macro where there is room
#   move PIN DX DY   the first RECT of PIN moved by DX DY um
#   take PIN OTHER   the first RECT of PIN replaced by the first of OTHER
#   size DW DH       SIZE W BY H made W+DW BY H+DH
#   origin X Y       ORIGIN made X Y
#   drop_obs LAYER   the first RECT of the OBS on LAYER left out
#   rename PIN NEW   PIN renamed NEW
#
# Prints what it changed on one line; for a moved rectangle:
#   pin PIN LAYER RECT x1 y1 x2 y2 -> x1 y1 x2 y2
# Coordinates are written to the nm (LEF DATABASE MICRONS 1000).
# Exit 2, naming the file and line, when the edit cannot be made.

proc stop {msg} { puts stderr "lef_edit: $msg"; exit 2 }
lassign $argv in out cell edit
set args [lrange $argv 4 end]
if {$edit eq ""} { stop "usage: tclsh tests/lef_edit.tcl IN.lef OUT.lef CELL EDIT ARG..." }
if {[catch {open $in} fh]} { stop "$in: cannot read the LEF" }
set lines [split [read $fh] \n]; close $fh

# the lines of MACRO CELL, and in them each PIN's and the OBS's span
set m0 [lsearch -regexp $lines "^\\s*MACRO\\s+$cell\\s*$"]
set m1 [lsearch -regexp $lines "^\\s*END\\s+$cell\\s*$"]
if {$m0 < 0 || $m1 < $m0} { stop "$in: no MACRO $cell ... END $cell" }
set spans {}
set pinorder {}
for {set i $m0} {$i < $m1} {incr i} {
    set l [string trim [lindex $lines $i]]
    if {[regexp {^PIN\s+(\S+)$} $l -> p]} { set open $p; set from $i; lappend pinorder $p }
    if {[regexp {^OBS$} $l]} { set open OBS; set from $i }
    if {[info exists open] && ($l eq "END $open" || ($open eq "OBS" && $l eq "END"))} {
        dict set spans $open [list $from $i]
        unset open
    }
}

proc num {x} { format %.3f $x }
proc span {what} {
    global spans in
    if {![dict exists $spans $what]} { stop "$in: MACRO has no [expr {$what eq "OBS" ? "OBS" : "PIN $what"}]" }
    return [dict get $spans $what]
}
# the RECT lines of a span, each {index layer x1 y1 x2 y2}
proc rects {what} {
    global lines in
    lassign [span $what] a b
    set out {}; set layer ""
    for {set i $a} {$i <= $b} {incr i} {
        set l [string trim [lindex $lines $i]]
        regexp {^LAYER\s+(\S+)} $l -> layer
        if {[regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $l -> x1 y1 x2 y2]} {
            lappend out [list $i $layer $x1 $y1 $x2 $y2]
        }
    }
    if {![llength $out]} { stop "$in:[expr {$a + 1}]: $what has no RECT" }
    return $out
}
proc put_rect {i x1 y1 x2 y2} {
    global lines
    regexp {^(\s*)} [lindex $lines $i] -> ws
    lset lines $i "${ws}RECT [num $x1] [num $y1] [num $x2] [num $y2] ;"
}
proc moved {pin r x1 y1 x2 y2} {
    lassign $r i layer a b c d
    put_rect $i $x1 $y1 $x2 $y2
    return "pin $pin $layer RECT $a $b $c $d -> [num $x1] [num $y1] [num $x2] [num $y2]"
}
proc size_line {} {
    global lines m0 m1 in
    for {set i $m0} {$i < $m1} {incr i} {
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [lindex $lines $i] -> w h]} { return [list $i $w $h] }
    }
    stop "$in: MACRO has no SIZE"
}
proc want {n} {
    global args edit
    if {[llength $args] != $n} { stop "edit $edit takes $n argument(s), got: $args" }
}

# a script error is "could not make the edit" (2), never a check's 1
if {[catch {switch -- $edit {
    off {
        want 0
        set pin ""
        foreach p $pinorder {
            lassign [span $p] a b
            set body [join [lrange $lines $a $b] \n]
            if {![regexp {USE\s+(POWER|GROUND)} $body]} { set pin $p; break }
        }
        if {$pin eq ""} { set pin [lindex $pinorder 0] }
        if {$pin eq ""} { stop "$in: MACRO $cell has no PIN" }
        set all [rects $pin]
        set r [lindex $all 0]
        lassign $r - layer x1 y1 x2 y2
        # the pin's extent on that layer, and the macro's box
        set l 1e9; set b 1e9; set rt -1e9; set t -1e9
        foreach s $all {
            lassign $s - ly a c e f
            if {$ly ne $layer} continue
            set l [expr {min($l, $a)}]; set b [expr {min($b, $c)}]
            set rt [expr {max($rt, $e)}]; set t [expr {max($t, $f)}]
        }
        lassign [size_line] - W H
        set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]; set g 0.1
        # right, left, up, down: the first that stays inside the macro
        set tries [list \
            [list [expr {$rt + $g}] $y1 [expr {$rt + $g + $w}] $y2] \
            [list [expr {$l - $g - $w}] $y1 [expr {$l - $g}] $y2] \
            [list $x1 [expr {$t + $g}] $x2 [expr {$t + $g + $h}]] \
            [list $x1 [expr {$b - $g - $h}] $x2 [expr {$b - $g}]]]
        set to [lindex $tries 0]
        foreach c $tries {
            lassign $c a bb c2 d
            if {$a >= 0 && $bb >= 0 && $c2 <= $W && $d <= $H} { set to $c; break }
        }
        puts [moved $pin $r {*}$to]
    }
    move {
        want 3
        lassign $args pin dx dy
        set r [lindex [rects $pin] 0]
        lassign $r - - x1 y1 x2 y2
        puts [moved $pin $r [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    take {
        want 2
        lassign $args pin other
        set r [lindex [rects $pin] 0]
        set o [lindex [rects $other] 0]
        if {[lindex $o 1] ne [lindex $r 1]} { stop "$in: the first RECTs of $pin and $other are on different layers" }
        puts "[moved $pin $r {*}[lrange $o 2 5]] (the first RECT of pin $other)"
    }
    size {
        want 2
        lassign $args dw dh
        lassign [size_line] i w h
        regexp {^(\s*)} [lindex $lines $i] -> ws
        lset lines $i "${ws}SIZE [num [expr {$w + $dw}]] BY [num [expr {$h + $dh}]] ;"
        puts "SIZE $w BY $h -> [num [expr {$w + $dw}]] BY [num [expr {$h + $dh}]]"
    }
    origin {
        want 2
        set i [lsearch -regexp [lrange $lines $m0 $m1] {^\s*ORIGIN\s}]
        if {$i < 0} { stop "$in: MACRO $cell has no ORIGIN" }
        incr i $m0
        regexp {^(\s*)} [lindex $lines $i] -> ws
        lset lines $i "${ws}ORIGIN [num [lindex $args 0]] [num [lindex $args 1]] ;"
        puts "ORIGIN -> [num [lindex $args 0]] [num [lindex $args 1]]"
    }
    drop_obs {
        want 1
        set layer [lindex $args 0]
        set r [lsearch -inline -index 1 [rects OBS] $layer]
        if {$r eq ""} { stop "$in: the OBS of MACRO $cell has no RECT on $layer" }
        set lines [lreplace $lines [lindex $r 0] [lindex $r 0]]
        puts "OBS $layer RECT [lrange $r 2 5] left out"
    }
    rename {
        want 2
        lassign $args pin new
        lassign [span $pin] a b
        lset lines $a [regsub "PIN\\s+$pin\\s*$" [lindex $lines $a] "PIN $new"]
        lset lines $b [regsub "END\\s+$pin\\s*$" [lindex $lines $b] "END $new"]
        puts "PIN $pin renamed $new"
    }
    default { stop "unknown edit '$edit' (off move take size origin drop_obs rename)" }
}} err]} { stop $err }

file mkdir [file dirname $out]
set tmp $out.tmp[pid]
set fh [open $tmp w]
puts -nonewline $fh [join $lines \n]
close $fh
file rename -force $tmp $out
