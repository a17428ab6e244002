# This run's Liberty against the committed one: the same groups and
# attributes in the same order, every text equal, every number within
# 1 % of the committed one or 0.5 ps for a time (or one unit of its last
# printed digit for any other quantity).
#
#   tclsh tests/liberty_close.tcl ?-files? BUILT=COMMITTED_PATH...
#
# The committed file is read from git (HEAD), not the working tree, which
# `make` rewrites; with -files, from the file COMMITTED_PATH.
# Exit 0: met; 1: not met; 2: a file missing or not Liberty.
source [file join [file dirname [info script]] .. char liberty_read.tcl]

# tables and attributes in ns
set time_groups {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
set fails 0
proc bad {msg} { global fails; if {[incr fails] <= 20} { puts "FAIL: $msg" } }

# the tolerance of a committed number B (its text): 1 % of |B| or, when
# larger, 0.5 ps for a time, else one unit of B's last printed digit
proc tolerance {b is_time} {
    set digits [expr {[regexp {\.(\d+)$} $b -> d] ? [string length $d] : 0}]
    expr {max(0.01 * abs($b), $is_time ? 0.0005 : pow(10, -$digits))}
}
proc number_close {where a b is_time} {
    if {$a eq $b} return
    if {![string is double -strict $a] || ![string is double -strict $b]} { bad "$where: '$a' against committed '$b'"; return }
    if {abs($a - $b) > [tolerance $b $is_time] + 1e-12} { bad "$where: $a against committed $b" }
}
# values: "a, b", ... strings of numbers (a Tcl list of them when the
# attribute is complex), or one value
proc values_close {where a b is_time} {
    set la [regexp -all -inline {[^\s,"{}]+} $a]; set lb [regexp -all -inline {[^\s,"{}]+} $b]
    if {[llength $la] != [llength $lb]} { bad "$where: [llength $la] values against [llength $lb]"; return }
    foreach x $la y $lb { number_close $where $x $y $is_time }
}
proc group_close {where ga gb is_time} {
    global time_groups
    lassign $ga ta aa atts agrps
    lassign $gb tb ab btts bgrps
    if {$ta ne $tb || $aa ne $ab} { bad "$where: group $ta ($aa) against committed $tb ($ab)"; return }
    set where "$where/${ta}([join $aa ,])"
    if {[llength $atts] != [llength $btts]} { bad "$where: [llength $atts] attributes against [llength $btts]"; return }
    foreach x $atts y $btts {
        if {[lindex $x 0] ne [lindex $y 0]} { bad "$where: attribute [lindex $x 0] against [lindex $y 0]"; continue }
        values_close "$where.[lindex $x 0]" [lindex $x 1] [lindex $y 1] $is_time
    }
    if {[llength $agrps] != [llength $bgrps]} { bad "$where: [llength $agrps] groups against [llength $bgrps]"; return }
    foreach x $agrps y $bgrps { group_close $where $x $y [expr {$is_time || [lindex $x 0] in $time_groups}] }
}

set files [expr {[lindex $argv 0] eq "-files"}]
if {$files} { set argv [lrange $argv 1 end] }
if {![llength $argv]} { puts stderr "usage: tclsh tests/liberty_close.tcl ?-files? BUILT=COMMITTED_PATH..."; exit 2 }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
if {[catch {
    foreach pair $argv {
        lassign [split $pair =] built path
        if {$files} {
            if {[catch {slurp $path} committed]} { puts "$path: cannot read"; exit 2 }
        } elseif {[catch {exec git cat-file blob HEAD:$path} committed]} {
            puts "$path: not committed"; exit 2
        }
        if {[catch {slurp $built} fresh]} { puts "$built: not built"; exit 2 }
        set before $fails
        group_close [file tail $path] [liberty::parse $fresh $built] [liberty::parse $committed $path] 0
        if {$fails == $before} { puts "ok $path: every figure within 1 % (or 0.5 ps) of $built" }
    }
} err]} { puts "could not judge: $err"; exit 2 }
if {$fails > 20} { puts "... [expr {$fails - 20}] more" }
exit [expr {$fails > 0}]
