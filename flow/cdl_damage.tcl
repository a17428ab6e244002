# A damaged copy of a cell's landed CDL, which LVS of the cell's built
# layout must reject (or, just inside a runner's tolerance, accept):
# mk/damage_cdl.mk runs both LVS runners on each copy.
#
#   tclsh flow/cdl_damage.tcl CELL IN.cdl KIND NETGEN_SETUP OUTDIR
#
# KIND is one of
#   ports               the first two ports of the .SUBCKT CELL line
#                       exchanged, on that line only (the devices keep
#                       their nets)
#   P_past_R, P_inside_R  P (w or l) of the device times 1 + 1.1 TOL or
#                       1 + 0.9 TOL, TOL being runner R's relative
#                       tolerance on P:
#     R = netgen   the kit's netgen setup file, NETGEN_SETUP, gives it per
#                  model (`property "-circuit1 MODEL" tolerance {w T}
#                  {l T}`); the file is evaluated here with netgen's
#                  commands recorded, not run (1 % for the kit's MOS, so
#                  +1.1 % and +0.9 %)
#     R = klayout  the kit's KLayout deck installs no parameter compare for
#                  MOS, so KLayout compares W and L with its built-in
#                  relative tolerance of 1e-6 (of the mean of the two
#                  values); measured on this machine: +0.9e-6 matches,
#                  +1.1e-6 does not (+1.35e-7 matches, +1.35e-6 does not)
#   The tests on these copies check the tolerance each time: a copy just
#   past that matches, or one just inside that does not, fails CI.
# The device is the first transistor of .SUBCKT CELL that no other is
# parallel to (the same model, gate and bulk, the same two nets at drain
# and source): both runners add the widths of parallel transistors of
# equal length before comparing, so a change to one of a pair would reach
# the compared device halved. When every transistor has a parallel twin,
# the first and its twins all change by the same factor, and so does the
# device the runners compare.
# Writes OUTDIR/CELL.cdl, IN's text with only the damaged lines changed,
# and OUTDIR/change.txt, what changed. A fault is reported with the file
# (and line) and exits 1; nothing is written then.

set KLAYOUT_TOL 1e-6
set FACTOR {past 1.1 inside 0.9}

proc fail {msg} { puts stderr $msg; exit 1 }
proc slurp {f} {
    if {[catch {open $f} fh]} { fail "$f: cannot read" }
    set t [read $fh]; close $fh; return $t
}

# the physical lines of IN, and its logical lines {first last words}
# (continuation lines joined)
proc logical {lines} {
    set out {}
    set i -1
    foreach l $lines {
        incr i
        set t [string trim $l]
        if {[string index $t 0] eq "+" && [llength $out]} {
            lset out end 1 $i
            lset out end 2 [concat [lindex $out end 2] [regexp -all -inline {\S+} [string range $t 1 end]]]
        } else {
            lappend out [list $i $i [regexp -all -inline {\S+} $t]]
        }
    }
    return $out
}

# the physical line and index in it of word K (from 0) of a logical line
# from line FIRST to LAST (a continuation line's "+" is not a word)
proc word_at {lines first last k} {
    for {set i $first} {$i <= $last} {incr i} {
        set l [lindex $lines $i]
        set start [expr {$i > $first ? [string first + $l] + 1 : 0}]
        set idx [regexp -all -inline -indices -start $start {\S+} $l]
        if {$k < [llength $idx]} { return [list $i {*}[lindex $idx $k]] }
        incr k -[llength $idx]
    }
    error "no word $k"
}
proc replace_word {linesvar first last k text} {
    upvar $linesvar lines
    lassign [word_at $lines $first $last $k] i a b
    lset lines $i [string replace [lindex $lines $i] $a $b $text]
}

# a SPICE number with its scale suffix: {value-in-suffix-units suffix}
proc number {s} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$} $s -> num unit]} { return "" }
    list $num $unit
}

# the transistors parallel to DV (itself included): the same model, gate
# and bulk, the same two nets at drain and source
proc parallel {dv devices} {
    lassign [lrange [lindex $dv 2] 1 5] d g s b model
    set group {}
    foreach o $devices {
        lassign [lrange [lindex $o 2] 1 5] dd gg ss bb mm
        if {$mm eq $model && $gg eq $g && $bb eq $b && [lsort [list $dd $ss]] eq [lsort [list $d $s]]} { lappend group $o }
    }
    return $group
}

# netgen's tolerance on PARAM of MODEL from its setup file: the file run in
# a child interpreter where netgen's commands only record what they are
# given; the larger of the two circuits' (netgen takes the larger)
proc netgen_tol {setup model param} {
    set text [slurp $setup]
    set i [interp create]
    interp eval $i {
        set ::tol {}
        proc cells {args} { return $::models }
        proc model {args} { return 0 }
        proc property {args} {
            if {[lindex $args 1] eq "tolerance" && [regexp {^-circuit[12]\s+(\S+)$} [lindex $args 0] -> dev]} {
                foreach pair [lrange $args 2 end] {
                    lassign $pair p v
                    dict lappend ::tol "$dev [string tolower $p]" $v
                }
            }
        }
        proc unknown {args} { return "" }
    }
    interp eval $i [list set ::models [list $model]]
    if {[catch {interp eval $i $text} err]} { fail "$setup: cannot read its tolerances: $err" }
    set tol [interp eval $i {set ::tol}]
    interp delete $i
    set key "$model [string tolower $param]"
    if {![dict exists $tol $key]} { fail "$setup: no tolerance for $param of $model" }
    set t [tcl::mathfunc::max {*}[dict get $tol $key]]
    if {![string is double -strict $t] || $t <= 0 || $t >= 1} {
        fail "$setup: the tolerance for $param of $model is '$t', not a relative one (between 0 and 1)"
    }
    return $t
}

lassign $argv cell in kind setup outdir
if {[llength $argv] != 5} { fail "usage: tclsh flow/cdl_damage.tcl CELL IN.cdl KIND NETGEN_SETUP OUTDIR" }
set text [slurp $in]
set lines [split $text \n]
# the .SUBCKT CELL line and the transistors of its body
set sub ""; set in_cell 0; set devices {}
foreach ll [logical $lines] {
    lassign $ll first last words
    set key [string toupper [lindex $words 0]]
    if {$key eq ".SUBCKT"} {
        set in_cell [string equal -nocase [lindex $words 1] $cell]
        if {$in_cell} {
            if {$sub ne ""} { fail "$in:[expr {$first+1}]: a second .SUBCKT $cell" }
            set sub $ll
        }
    } elseif {$key eq ".ENDS"} {
        set in_cell 0
    } elseif {$in_cell && [string index $key 0] eq "M"} {
        lappend devices $ll
    }
}
if {$sub eq ""} { fail "$in: no .SUBCKT $cell" }
lassign $sub sfirst slast swords
set ports [lrange $swords 2 end]
set ports [lrange $ports 0 [expr {[lsearch -glob $ports *=*] < 0 ? "end" : [lsearch -glob $ports *=*] - 1}]]

if {$kind eq "ports"} {
    if {[llength $ports] < 2} { fail "$in:[expr {$sfirst+1}]: .SUBCKT $cell has fewer than two ports" }
    lassign $ports p q
    replace_word lines $sfirst $slast 2 $q
    replace_word lines $sfirst $slast 3 $p
    set change "ports: $p and $q, the first two ports, exchanged on the .SUBCKT $cell line ([expr {$sfirst+1}]) only: [lreplace $ports 0 1 $q $p]"
} elseif {[regexp {^(w|l)_(past|inside)_(netgen|klayout)$} $kind -> param side runner]} {
    if {![llength $devices]} { fail "$in: .SUBCKT $cell holds no transistor" }
    # the first transistor that no other is parallel to; when each has a
    # parallel twin, the first and its twins
    set group {}
    foreach dv $devices {
        set group [parallel $dv $devices]
        if {[llength $group] == 1} break
    }
    if {[llength $group] > 1} { set group [parallel [lindex $devices 0] $devices] }
    set model [lindex $group 0 2 5]
    set tol [expr {$runner eq "netgen" ? [netgen_tol $setup $model $param] : $KLAYOUT_TOL}]
    set x [expr {[dict get $FACTOR $side] * $tol}]
    set done {}
    foreach dv $group {
        lassign $dv first last words
        set k [lsearch -regexp -nocase $words "^$param="]
        if {$k < 0} { fail "$in:[expr {$first+1}]: [lindex $words 0] has no $param=" }
        set old [string range [lindex $words $k] 2 end]
        lassign [number $old] num unit
        if {$num eq ""} { fail "$in:[expr {$first+1}]: [lindex $words 0] $param=$old is not a number" }
        set new [format %.12g [expr {$num * (1.0 + $x)}]]$unit
        replace_word lines $first $last $k [string range [lindex $words $k] 0 1]$new
        lappend done "[lindex $words 0] $param $old -> $new"
    }
    set rel [expr {$x >= 1e-3 ? "+[format %g [expr {100*$x}]] %" : "+[format %g [expr {1e6*$x}]] ppm"}]
    set change "$kind: [join $done {, }] ($rel: [dict get $FACTOR $side] x $runner's relative tolerance [format %g $tol] on $param of $model[expr {$runner eq "netgen" ? ", from $setup" : ""}]; [expr {[llength $group] > 1 ? "the first transistor, with the transistors parallel to it (each has a parallel twin)" : "the first transistor with no parallel twin"}])"
} else {
    fail "unknown damage '$kind' (ports, w|l_past|inside_netgen|klayout)"
}
set out [join $lines \n]
if {$out eq $text} { fail "$in: damage $kind changes nothing" }
file mkdir $outdir
set fh [open [file join $outdir $cell.cdl.tmp] w]; puts -nonewline $fh $out; close $fh
file rename -force [file join $outdir $cell.cdl.tmp] [file join $outdir $cell.cdl]
set fh [open [file join $outdir change.txt] w]; puts $fh $change; close $fh
puts $change
