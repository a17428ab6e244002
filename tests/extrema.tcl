# Unit test of one extremum the project judges, reports or writes (a
# least, largest or worst value): its procedure run on the candidates a
# case gives, the answer against the one the case states. The cases
# (tests/cases/extrema/*.case) give unequal candidates in both orders, so
# that a procedure with min and max (or < and >) exchanged fails them.
#
#   tclsh tests/extrema.tcl NAME WANT ARG...
#
# NAME and its ARGs (the procedure, where it is used):
#   max_cap LOADS LIMIT ROWS   char::max_cap, as char/cell_lib.tcl writes
#                              it (%.4f): an output's max_capacitance
#   cell_lib CELLDIR CELL RUNDIR PIN ATTR ROWS
#                              char/cell_lib.tcl itself, on measurements
#                              made up in RUNDIR for CELL's declaration: an
#                              arc from every input a function reads to its
#                              output, every table 0.1 ns but the
#                              transition rows ROWS ({FROM TO TABLE ROW}, at
#                              the largest input slew); the answer is the
#                              attribute ATTR it writes for PIN
#                              (max_capacitance, min_capacitance,
#                              max_transition), or with PIN "-" the one
#                              char/library.tcl writes (typ) in the
#                              library's header (default_max_transition)
#   constraint_figure VALUES   char::constraint_figure: setup and hold of
#                              the datasheets (char/ff.tcl, char/kitref.tcl)
#   ff_gb_raise EX             char::ff_gb_raise: the guard band of the
#                              constraint tables (char/ff.tcl)
#   ff_max A B                 char::ff_max: hold, per pin the larger of
#                              hold_a and hold_b (char/ff_cons.tcl)
#   largest_by PAIRS           char::largest_by: min_pulse_width over both
#                              captured values (char/ff_cons.tcl), pin
#                              capacitance over the clock's states
#                              (char/ff_static.tcl)
#   leak X                     char::leak: leakage digits in the Liberty
#   range TIMES VALUES T0 T1   bench::range (sim/bench.tcl): least and
#                              largest of a waveform over [T0, T1]
#   span TIMES VALUES T0 T1    rm::span (tests/remeasure/spice.tcl): the same
#   larger A B                 rm::larger (tests/remeasure/ff_cons.tcl):
#                              hold and min_pulse_width re-measured
#   largest_per_edge CANDS     rm::largest_per_edge (tests/remeasure/static.tcl)
#   worst_point TABS           worst_point (tests/targets.tcl)
#   limit REL FLOOR M          limit (tests/liberty_agree.tcl)
#   worse ENTRIES              worse (tests/liberty_agree.tcl), over ENTRIES
#                              {KIND SHARE PCT WHAT} in turn
#   tolerance B IS_TIME        tolerance (tests/liberty_close.tcl)
#   limit_of REL PS M          limit_of (tests/liberty_damage.tcl)
#   largest_abs ROWS KEY       largest_abs (doc/kit_findings.tcl)
#   largest VALUES             rm::largest (tests/remeasure/figures.tcl):
#                              a datasheet's setup or hold re-measured
#   larger_edge RISE FALL      larger_edge (tests/datasheet_agree.tcl): the
#                              kit Liberty's setup or hold of a page
# WANT: the answer, numbers equal within 1e-9 of their size, lists and
# dicts element by element; or "error" when the procedure must refuse
# (its message is printed).
# Prints "NAME: GOT (want WANT)". Exit 0: GOT is WANT; 1: it is not; 2:
# could not run (a procedure missing, bad arguments).
set root [file join [file dirname [info script]] ..]
proc cannot {msg} { puts "could not run: $msg"; exit 2 }

# the procedures NAMES defined at the top level of the script FILE,
# without running the script
proc load_procs {file args} {
    if {[catch {open $file} fh]} { cannot "$file: cannot read" }
    set text [read $fh]; close $fh
    set cmd ""; set found {}
    foreach line [split $text \n] {
        append cmd $line \n
        if {![info complete $cmd]} continue
        if {[regexp {^\s*proc\s+(\S+)} $cmd -> name] && $name in $args} {
            uplevel #0 $cmd
            lappend found $name
        }
        set cmd ""
    }
    foreach n $args { if {$n ni $found} { cannot "$file: no procedure $n" } }
}

# A is B: numbers within 1e-9 of their size, lists element by element
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b || abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
    }
    if {[catch {llength $a} na] || [catch {llength $b} nb]} { return [expr {$a eq $b}] }
    if {$na != $nb} { return 0 }
    if {$na <= 1 && ([lindex $a 0] eq $a || [lindex $b 0] eq $b)} { return [expr {$a eq $b}] }
    foreach x $a y $b { if {![same $x $y]} { return 0 } }
    return 1
}

# char/cell_lib.tcl on made-up measurements (see cell_lib above)
proc cell_lib {celldir cell dir pin attr rows} {
    global root
    if {[catch {decl::load $celldir $cell} d]} { cannot $d }
    set S $char::slews; set L $char::loads
    set flat [dict create]
    foreach s $S { foreach c $L { dict set flat $s $c 0.1 } }
    set arcs {}
    foreach o [decl::outputs $d] {
        foreach p [decl::support [dict get $d function $o]] {
            set a [dict create from $p to $o type combinational sense positive_unate when {}]
            foreach t {cell_rise cell_fall rise_transition fall_transition} { dict set a $t $flat }
            lappend arcs $a
        }
    }
    foreach r $rows {
        lassign $r from to t row
        set i [lsearch -exact [lmap a $arcs { list [dict get $a from] [dict get $a to] }] [list $from $to]]
        if {$i < 0 || $t ni {rise_transition fall_transition} || [llength $row] != [llength $L]} {
            cannot "row {$from $to $t}: want an arc of $cell, a transition table and [llength $L] values"
        }
        set a [lindex $arcs $i]
        foreach c $L v $row { dict set a $t [lindex $S end] $c $v }
        lset arcs $i $a
    }
    set cap {}
    foreach p [decl::inputs $d] { dict set cap $p {rise 0.001 fall 0.001} }
    set m [dict create arcs $arcs leakage {{{} 1.0}} cap $cap figures {} constraints {} cell $d]
    file mkdir $dir
    set fh [open [file join $dir measured.tcl] w]; puts $fh $m; close $fh
    set lef [file join $dir cell.lef]
    set fh [open $lef w]; puts $fh "MACRO $cell\n  SIZE 1.0 BY 3.78 ;\nEND $cell"; close $fh
    if {[catch {exec tclsh [file join $root char cell_lib.tcl] $dir $lef 2>@1} msg]} { error $msg }
    set libcell [file join $dir $cell.libcell]
    if {$pin eq "-"} {
        set out [file join $dir typ.lib]
        if {[catch {exec tclsh [file join $root char library.tcl] typ $out $libcell 2>@1} msg]} { error $msg }
        set fh [open $out]; set lib [read $fh]; close $fh
        if {![regexp "\n  $attr : (\[^;\]+);" $lib -> v]} { cannot "$out: no $attr" }
        return $v
    }
    set fh [open $libcell]; set lib [read $fh]; close $fh
    if {![regexp [format {pin \(%s\) \{[^\}]*?\s%s : ([^;]+);} $pin $attr] $lib -> v]} { cannot "$libcell: no $attr of pin $pin" }
    return $v
}

set usage "usage: tclsh tests/extrema.tcl NAME WANT ARG..."
if {[llength $argv] < 3} { cannot $usage }
set args [lassign $argv name want]
proc nargs {n} { global args name; if {[llength $args] != $n} { cannot "$name takes $n arguments, not [llength $args]" } }

switch -- $name {
    max_cap {
        nargs 3
        source [file join $root char common.tcl]
        set run { format %.4f [char::max_cap {*}$args] }
    }
    constraint_figure - largest_by - leak {
        nargs 1
        source [file join $root char common.tcl]
        set run { char::$name {*}$args }
    }
    ff_gb_raise - ff_max {
        nargs [expr {$name eq "ff_max" ? 2 : 1}]
        source [file join $root char common.tcl]
        source [file join $root char ff.tcl]
        set run { char::$name {*}$args }
    }
    range {
        nargs 4
        source [file join $root sim bench.tcl]
        set run { lassign $args t v t0 t1; bench::range [dict create time $t v(x) $v] v(x) $t0 $t1 }
    }
    span {
        nargs 4
        source [file join $root tests remeasure spice.tcl]
        set run { lassign $args t v t0 t1; rm::span [dict create time $t v(x) $v] v(x) $t0 $t1 }
    }
    larger {
        nargs 2
        namespace eval rm {}
        source [file join $root tests remeasure ff_cons.tcl]
        set run { rm::larger {*}$args }
    }
    largest {
        nargs 1
        namespace eval rm {}
        source [file join $root tests remeasure figures.tcl]
        set run { rm::largest {*}$args }
    }
    larger_edge {
        nargs 2
        load_procs [file join $root tests datasheet_agree.tcl] larger_edge
        set run { larger_edge {*}$args }
    }
    largest_per_edge {
        nargs 1
        source [file join $root tests remeasure static.tcl]
        set run { rm::largest_per_edge {*}$args }
    }
    worst_point {
        nargs 1
        source [file join $root char common.tcl]
        load_procs [file join $root tests targets.tcl] worst_point
        set run { worst_point {*}$args }
    }
    limit {
        nargs 3
        load_procs [file join $root tests liberty_agree.tcl] limit
        set run { limit {*}$args }
    }
    worse {
        nargs 1
        load_procs [file join $root tests liberty_agree.tcl] worse
        set run { set w {}; foreach e [lindex $args 0] { set w [worse $w {*}$e] }; set w }
    }
    tolerance {
        nargs 2
        load_procs [file join $root tests liberty_close.tcl] tolerance
        set run { tolerance {*}$args }
    }
    limit_of {
        nargs 3
        load_procs [file join $root tests liberty_damage.tcl] limit_of
        set run { limit_of {*}$args }
    }
    largest_abs {
        nargs 2
        load_procs [file join $root doc kit_findings.tcl] largest_abs
        set run { largest_abs {*}$args }
    }
    cell_lib {
        nargs 6
        source [file join $root char common.tcl]
        set run { cell_lib {*}$args }
    }
    default { cannot "no extremum '$name'\n$usage" }
}

if {[catch $run got]} {
    puts "$name: error: $got (want $want)"
    if {$want eq "error"} { puts "ok: $name refuses, as the case wants"; exit 0 }
    puts "FAIL: $name raised an error, want $want"
    exit 1
}
puts "$name: $got (want $want)"
if {$want eq "error"} { puts "FAIL: $name gave $got, want an error"; exit 1 }
if {![same $got $want]} { puts "FAIL: $name gave $got, want $want"; exit 1 }
puts "ok: $name gives $want"
