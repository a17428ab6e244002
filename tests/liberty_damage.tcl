# Damaged copies of a cell's Liberty entries, each of which the judge of
# the re-measurement (tests/liberty_agree.tcl) must reject, against the
# same measurements.
#
#   tclsh tests/liberty_damage.tcl KIND LIB CELL MEASURED RUNDIR
#
# KIND, one damaged copy (RUNDIR/<n>.lib) per:
#   delay_halved       a table of time (cell_, _transition, _constraint of
#                      setup, hold, min_pulse_width): every value halved
#   rise_fall_swapped  rise and fall tables of one group (cell_, _transition,
#                      _constraint, _power), or a pin's rise_ and
#                      fall_capacitance, exchanged
#   hold_for_setup     a pin's setup tables replaced by its hold tables
#   cap_doubled        a pin's capacitance, rise_ and fall_capacitance doubled
#   min_for_max        of a rise and fall pair (as rise_fall_swapped), the
#                      larger at the measured point replaced by the smaller
# and the entries no number shows, each damage on one of them:
#   sense_flipped      an arc's timing_sense: positive and negative_unate
#                      exchanged, non_unate made positive_unate
#   edge_swapped       an arc's timing_type rising_edge and falling_edge
#                      exchanged; the ff group's clocked_on inverted
#   function_inverted  an output's function inverted; the ff group's
#                      next_state inverted
#   roles_swapped      an isolation cell's isolation_cell_enable_pin and
#                      isolation_cell_data_pin exchanged
# A damage of a number applies where it moves one of its entries, at the
# measured point, by more than twice the judge's limit; where it moves
# none that far (say a swap of two values within tolerance) it is listed
# as not applying, and where no damage of KIND applies to the cell the
# output says so; a damage of an entry no number shows always applies.
# The undamaged Liberty must agree first. Prints, per damage, the
# judge's lines that caught it. Exit 0 when every damage that applies is
# caught by a disagreement on a damaged entry, 1 when one is not, 2 when
# the check could not be made.
set here [file dirname [info script]]
source [file join $here .. char liberty_read.tcl]

proc stop {msg} { puts stderr "error: $msg"; exit 2 }
if {[llength $argv] != 5} { stop "usage: tclsh tests/liberty_damage.tcl KIND LIB CELL MEASURED RUNDIR" }
lassign $argv kind lib cell mfile dir
set kinds {delay_halved rise_fall_swapped hold_for_setup cap_doubled min_for_max
    sense_flipped edge_swapped function_inverted roles_swapped}
if {$kind ni $kinds} { stop "damage '$kind' (known: $kinds)" }
if {[catch {open $lib} fh]} { stop "$lib: cannot read" }
set text [read $fh]; close $fh
set ctext [liberty::cell_text $lib $cell]
set at [string first $ctext $text]
set g [liberty::parse $ctext $lib]

# The judge on LIB: {exit-status output}
proc judge {lib} {
    global here cell mfile
    set rc [catch {exec tclsh [file join $here liberty_agree.tcl] $lib $cell $mfile 2>@1} out opts]
    list [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}] $out
}
lassign [judge $lib] rc out
if {$rc != 0} { stop "the undamaged $lib does not agree with $mfile (judge exit $rc): no damage can be told apart\n$out" }
# the judge's limit of measured value M as its line states it: REL % of
# |M| or PS ps ("" for none), whichever is larger
proc limit_of {rel ps m} { expr {max($rel / 100.0 * abs($m), $ps eq "" ? 0 : $ps / 1000.0)} }
# what -> {Liberty value at the point, limit}
set at_point {}
foreach l [split $out \n] {
    if {[regexp {^agree +(.*) at .*: Liberty (\S+) \S+, measured (\S+) \S+, .*\(limit (\d+) %(?: or ([0-9.]+) ps)?\)$} $l -> what x m rel ps]} {
        dict set at_point $what [list $x [limit_of $rel $ps $m]]
    }
}

# --- the cell's entries: sites {path what group}; path the subgroup
# indices from the cell down to the group holding the entry
proc sites {} {
    global g
    set out {}
    set i 0
    foreach pg [lindex $g 3] {
        if {[lindex $pg 0] eq "pin"} {
            set pin [lindex $pg 1 0]
            foreach a [lindex $pg 2] {
                if {[lindex $a 0] in {capacitance rise_capacitance fall_capacitance}} {
                    lappend out [list $i "pin $pin [lindex $a 0]" $pg]
                }
            }
            set j 0
            foreach sg [lindex $pg 3] {
                set what ""
                switch [lindex $sg 0] {
                    timing { set what "pin $pin [liberty::attr $sg timing_type combinational] [liberty::attr $sg related_pin]" }
                    internal_power { set what "pin $pin internal_power [liberty::attr $sg related_pin -]" }
                }
                set k 0
                foreach tg [lindex $sg 3] {
                    if {$what ne ""} { lappend out [list [list $i $j $k] "$what [lindex $tg 0]" $tg] }
                    incr k
                }
                incr j
            }
        }
        incr i
    }
    return $out
}
proc site {what} {
    foreach s [sites] { if {[lindex $s 1] eq $what} { return $s } }
    return ""
}
# G with the group at PATH replaced by NEW
proc replace {g path new} {
    set idx {}
    foreach p $path { lappend idx 3 $p }
    lset g {*}$idx $new
    return $g
}
# a table group with every value times F
proc scaled {tg f} {
    lset tg 2 [lmap a [lindex $tg 2] {
        if {[lindex $a 0] ne "values"} { set a } else {
            list values [lmap row [lindex $a 1] { join [lmap v [split $row ,] { format %.6g [expr {[string trim $v] * $f}] }] ", " }]
        }
    }]
}
# a group's attribute NAME times F
proc attr_scaled {pg name f} {
    lset pg 2 [lmap a [lindex $pg 2] { expr {[lindex $a 0] eq $name ? [list $name [format %.6g [expr {[lindex $a 1] * $f}]]] : $a} }]
}
proc attr_set {pg name v} {
    lset pg 2 [lmap a [lindex $pg 2] { expr {[lindex $a 0] eq $name ? [list $name $v] : $a} }]
}
# the entry of the other edge: its last word's rise and fall exchanged
proc other {what} { concat [lrange $what 0 end-1] [string map {rise_ fall_ fall_ rise_ _rise _fall _fall _rise} [lindex $what end]] }

# --- the damages of KIND: list of {label {what damaged-value ...}
# cell-group ?pattern?}, pattern (a damage of an entry no number shows) a
# regular expression of the judge's line that must catch it
set damages {}
foreach s [sites] {
    lassign $s path what grp
    if {![dict exists $at_point $what]} { stop "$mfile: the judge gave no value of $what" }
    set x [lindex [dict get $at_point $what] 0]
    switch $kind {
        delay_halved {
            if {[regexp { (cell_(rise|fall)|(rise|fall)_(transition|constraint))$} $what]} {
                lappend damages [list "$what halved" [list $what [expr {$x / 2}]] [replace $g $path [scaled $grp 0.5]]]
            }
        }
        rise_fall_swapped {
            if {![regexp {(^| )rise_|_rise$} [lindex $what end]]} continue
            set o [site [other $what]]
            if {$o eq ""} continue
            set ox [lindex [dict get $at_point [other $what]] 0]
            if {[llength $path] == 1} {
                set name [lindex $what end]; set oname [lindex [other $what] end]
                set pg [attr_set [attr_set $grp $name [liberty::attr $grp $oname]] $oname [liberty::attr $grp $name]]
                set d [replace $g $path $pg]
            } else {
                set d [replace [replace $g $path [lreplace [lindex $o 2] 0 0 [lindex $grp 0]]] [lindex $o 0] [lreplace $grp 0 0 [lindex $o 2 0]]]
            }
            lappend damages [list "$what and [lindex [other $what] end] swapped" [list $what $ox [other $what] $x] $d]
        }
        hold_for_setup {
            if {![regexp {^(pin \S+) setup_(\S+) (.*) (rise|fall)_constraint$} $what -> p edge rel e]} continue
            set h [site "$p hold_$edge $rel ${e}_constraint"]
            if {$h eq ""} continue
            set hx [lindex [dict get $at_point [lindex $h 1]] 0]
            lappend damages [list "$what replaced by its hold table" [list $what $hx] [replace $g $path [lreplace [lindex $h 2] 0 0 [lindex $grp 0]]]]
        }
        min_for_max {
            if {![regexp {(^| )rise_|_rise$} [lindex $what end]]} continue
            set o [site [other $what]]
            if {$o eq ""} continue
            set ox [lindex [dict get $at_point [other $what]] 0]
            # the larger at the point takes the smaller's table (value)
            lassign [expr {$x >= $ox ? [list $s $o $ox] : [list $o $s $x]}] big small sv
            lassign $big bpath bwhat bgrp
            lassign $small - swhat sgrp
            if {[llength $bpath] == 1} {
                set d [replace $g $bpath [attr_set $bgrp [lindex $bwhat end] [liberty::attr $bgrp [lindex $swhat end]]]]
            } else {
                set d [replace $g $bpath [lreplace $sgrp 0 0 [lindex $bgrp 0]]]
            }
            lappend damages [list "$bwhat replaced by [lindex $swhat end], the smaller" [list $bwhat $sv] $d]
        }
        cap_doubled {
            if {$what ne "[lrange $what 0 1] capacitance"} continue
            set pg $grp
            set moved {}
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {[liberty::attr $pg $a] eq ""} continue
                set pg [attr_scaled $pg $a 2]
                lappend moved "[lrange $what 0 1] $a" [expr {2 * [lindex [dict get $at_point "[lrange $what 0 1] $a"] 0]}]
            }
            lappend damages [list "[lrange $what 0 1] capacitances doubled" $moved [replace $g $path $pg]]
        }
    }
}

# --- damages of the entries no number shows
# G with attribute NAME of the group at PATH (a list of subgroup indices,
# {} the cell) set to V
proc set_attr {g path name v} {
    set idx {}
    foreach p $path { lappend idx 3 $p }
    lset g {*}$idx [attr_set [lindex $g {*}$idx] $name $v]
}
set i 0
foreach sg [lindex $g 3] {
    set type [lindex $sg 0]
    if {$type eq "ff"} {
        foreach {k kd caught} {clocked_on edge_swapped {ff clocked_on} next_state function_inverted {pin \S+ function .* after the capturing edge}} {
            set v [liberty::attr $sg $k]
            if {$kind eq $kd && $v ne ""} {
                lappend damages [list "ff $k \"$v\" inverted" {} [set_attr $g $i $k "!($v)"] $caught]
            }
        }
    }
    if {$type eq "pin"} {
        set pin [lindex $sg 1 0]
        set f [liberty::attr $sg function]
        if {$kind eq "function_inverted" && $f ne ""} {
            lappend damages [list "pin $pin function \"$f\" inverted" {} [set_attr $g $i function "!($f)"] "pin $pin function"]
        }
        set j 0
        foreach tg [lindex $sg 3] {
            if {[lindex $tg 0] eq "timing"} {
                set rel [liberty::attr $tg related_pin]
                set sense [liberty::attr $tg timing_sense]
                set type [liberty::attr $tg timing_type combinational]
                if {$kind eq "sense_flipped" && $sense ne ""} {
                    set new [dict get {positive_unate negative_unate negative_unate positive_unate non_unate positive_unate} $sense]
                    lappend damages [list "pin $pin $rel timing_sense $sense made $new" {} [set_attr $g [list $i $j] timing_sense $new] "pin $pin \\S+ $rel: timing_sense"]
                }
                if {$kind eq "edge_swapped" && $type in {rising_edge falling_edge}} {
                    set new [dict get {rising_edge falling_edge falling_edge rising_edge} $type]
                    lappend damages [list "pin $pin $rel timing_type $type made $new" {} [set_attr $g [list $i $j] timing_type $new] "pin $pin \\S+ $rel: timing_type"]
                }
            }
            incr j
        }
    }
    incr i
}
if {$kind eq "roles_swapped" && [liberty::attr $g is_isolation_cell] eq "true"} {
    set d $g; set roles {}
    set i 0
    foreach sg [lindex $g 3] {
        if {[lindex $sg 0] eq "pin"} {
            foreach {a b} {isolation_cell_enable_pin isolation_cell_data_pin isolation_cell_data_pin isolation_cell_enable_pin} {
                if {[liberty::attr $sg $a] eq "true"} {
                    lappend roles "[lindex $sg 1 0] $b"
                    set pg [lindex $d 3 $i]
                    lset pg 2 [lmap x [lindex $pg 2] { expr {[lindex $x 0] eq $a ? [list $b true] : $x} }]
                    lset d 3 $i $pg
                    break
                }
            }
        }
        incr i
    }
    lappend damages [list "isolation roles exchanged: [join $roles {, }]" {} $d "isolation roles|is_isolation_cell"]
}

# --- the Liberty text of a cell group
set complex {index_1 index_2 index_3 values}
proc text_of {grp ind} {
    global complex
    lassign $grp type args attrs subs
    set out "$ind$type ([join $args {, }]) \{\n"
    foreach a $attrs {
        lassign $a n v
        if {$n in $complex} {
            append out "$ind  $n ([join [lmap x $v { string cat \" $x \" }] {, }]);\n"
        } elseif {[string is double -strict $v]} {
            append out "$ind  $n : $v;\n"
        } else {
            append out "$ind  $n : \"$v\";\n"
        }
    }
    foreach s $subs { append out [text_of $s "$ind  "] }
    append out "$ind\}\n"
}

file mkdir $dir
file delete {*}[glob -nocomplain -directory $dir {[0-9]*.lib}]
set applied 0; set missed 0; set n 0
foreach d $damages {
    lassign $d label moved grp pattern
    incr n
    set far [expr {$pattern ne ""}]
    foreach {what v} $moved {
        lassign [dict get $at_point $what] x lim
        if {abs($v - $x) > 2 * $lim} { set far 1 }
    }
    if {!$far} { puts "does not apply: $label (moves its entries by less than twice the judge's limit)"; continue }
    incr applied
    set f [file join $dir $n.lib]
    set fh [open $f w]
    puts -nonewline $fh "[string range $text 0 $at-1][text_of $grp {  }][string range $text [expr {$at + [string length $ctext]}] end]"
    close $fh
    lassign [judge $f] rc out
    if {$rc ni {0 1}} { stop "the judge could not run on $f (exit $rc):\n$out" }
    set caught {}
    foreach l [split $out \n] {
        foreach what [dict keys $moved] { if {[string first "DISAGREE $what at " $l] == 0} { lappend caught $l } }
        if {$pattern ne "" && [regexp "^DISAGREE ($pattern)" $l]} { lappend caught $l }
    }
    if {$rc == 1 && [llength $caught]} {
        puts "caught: $label ($f), by"
        foreach l $caught { puts "    $l" }
    } else {
        incr missed
        puts "NOT CAUGHT: $label ($f): judge exit $rc[expr {$rc ? ", but on no damaged entry" : ""}]"
    }
}
if {!$applied} {
    puts "$cell: $kind does not apply: [expr {[llength $damages] ? "no damage moves an entry by twice the judge's limit" : "the cell has no such entry"}]"
}
puts "$cell $kind: [llength $damages] damaged copies, $applied apply, $missed not caught"
exit [expr {$missed > 0}]
