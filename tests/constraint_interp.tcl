# Setup and hold of a flip-flop between the points of its Liberty tables,
# measured with the characterisation's own code (char/ff_cons.tcl), against
# the tables' bilinear interpolation, as STA tools read them.
#
#   tclsh tests/constraint_interp.tcl LIB NETLIST CELLDIR CELL CORNER RUNDIR
#   tclsh tests/constraint_interp.tcl -judge LIB CELL MEASURED.tsv RUNDIR
#
# The points: the middle of every interval of the tables' data slew index,
# with the middle of every interval of their clock slew index (a 5 x 5
# table gives 16). At each point, for both data edges, setup and hold of
# the next_state pin and its complements (char/ff.tcl's definitions). A
# point fails when its measured constraint is more than 5 ps above the
# interpolation (the unsafe side). The bisection's bracket spans every data
# pin's interpolation +-8 ps and does not grow: an answer above it fails,
# one below it is safe (its value is then that of the lowest passing run,
# a bound). Runs in RUNDIR; writes the measurements to RUNDIR/measured.tsv
# (kind, pin, its edge, related pin, data and clock slew (ns), status ok,
# above or below the bracket, measured (ns, "-" above the bracket)), then
# judges them against LIB into RUNDIR/constraint_interp.tsv; -judge does
# only that, on a MEASURED.tsv of that form.
# Exit 0: every point within; 1: some point beyond; 2: did not run.

set root [file join [file dirname [info script]] ..]
source [file join $root char common.tcl]
source [file join $root char ff.tcl]

set margin 5e-12
set span 8e-12

# the tables of cell NAME of LIB: {kind pin e} -> {idx1 idx2 rows} (ns),
# each pin's setup_rising and hold_rising against CLK
proc read_tables {lib name pins clk} {
    set g [liberty::parse [liberty::cell_text $lib $name] $lib]
    set tables {}
    foreach p $pins {
        set pg [liberty::group $g pin $p]
        if {$pg eq ""} { bench::fail "$lib: $name has no pin $p" }
        foreach t [liberty::groups $pg timing] {
            set type [liberty::attr $t timing_type]
            if {[liberty::attr $t related_pin] ne $clk || $type ni {setup_rising hold_rising}} continue
            set kind [lindex [split $type _] 0]
            foreach e {rise fall} {
                set tg [lindex [liberty::groups $t ${e}_constraint] 0]
                if {$tg eq ""} { bench::fail "$lib: $name pin $p: $kind has no ${e}_constraint" }
                dict set tables [list $kind $p $e] [liberty::table $tg]
            }
        }
        foreach kind {setup hold} {
            if {![dict exists $tables [list $kind $p rise]]} { bench::fail "$lib: $name pin $p: no ${kind}_rising" }
        }
    }
    return $tables
}

# the bisection's bracket {lo hi} about XS (every data pin's
# interpolation, as the next_state pin's x): from SPAN below the least to
# SPAN above the largest
proc span_bracket {xs span} {
    list [expr {[tcl::mathfunc::min {*}$xs] - $span}] [expr {[tcl::mathfunc::max {*}$xs] + $span}]
}

# the value of table {kind pin e} at (sd, sc), s
proc table_at {kind p e sd sc} {
    global tables
    lassign [dict get $tables [list $kind $p $e]] i1 i2 rows
    expr {[char::interp2 $i1 $i2 $rows $sd $sc] * 1e-9}
}

# Judge the rows of MEASURED (a file as described above) against cell
# NAME of LIB; writes RUNDIR/constraint_interp.tsv; 1 when all within
proc judge {lib name measured dir} {
    global tables margin span
    if {![file readable $measured]} { bench::fail "$measured: no measurements" }
    set fh [open $measured]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head {kind pin edge related data_slew_ns clock_slew_ns status measured_ns}
    if {[lindex $lines 0] ne [join $head \t]} { bench::fail "$measured:1: not the head [join $head]" }
    set rows [lrange $lines 1 end]
    if {![llength $rows]} { bench::fail "$measured: no measurement" }
    set n 1
    foreach r $rows {
        incr n
        set f [split $r \t]
        if {[llength $f] != [llength $head]} { bench::fail "$measured:$n: want [llength $head] fields" }
        lassign $f kind p pe clk sd sc status m
        if {$kind ni {setup hold} || $pe ni {rise fall} || $status ni {ok above below}
                || ![string is double -strict $sd] || ![string is double -strict $sc]
                || !($status eq "above" ? $m eq "-" : [string is double -strict $m])} {
            bench::fail "$measured:$n: not a measurement: $r"
        }
        lappend pins($clk) $p
    }
    set tables {}
    foreach clk [array names pins] { set tables [dict merge $tables [read_tables $lib $name [lsort -unique $pins($clk)] $clk]] }
    set ok 1
    set out [list [join {kind pin edge data_slew_ns clock_slew_ns table_ns measured_ns beyond_ps verdict} \t]]
    foreach r $rows {
        lassign [split $r \t] kind p pe clk sd sc status m
        set tv [table_at $kind $p $pe $sd $sc]
        if {$status eq "above"} {
            set mv -; set over -
            set verdict "FAIL: above the bracket, more than [bench::ps $span] ps beyond"
        } else {
            set mv [format %.5f $m]
            set over [bench::ps [expr {$m * 1e-9 - $tv}]]
            set verdict [expr {$m * 1e-9 - $tv > $margin ? "FAIL" : ($status eq "below" ? "ok (below the bracket)" : "ok")}]
        }
        if {[string match FAIL* $verdict]} { set ok 0 }
        lappend out [join [list $kind $p $pe $sd $sc [format %.5f [expr {$tv * 1e9}]] $mv $over $verdict] \t]
    }
    set fh [open [file join $dir constraint_interp.tsv] w]; puts $fh [join $out \n]; close $fh
    puts "fails where measured - table > [bench::ps $margin] ps"
    puts [join $out \n]
    return $ok
}

if {[lindex $argv 0] eq "-judge" && [llength $argv] == 5} {
    lassign $argv - lib name measured dir
    file mkdir $dir
    file delete [file join $dir constraint_interp.tsv]
    if {[catch {judge $lib $name $measured $dir} ok]} { bench::fail $ok }
    puts [expr {$ok ? "PASS" : "FAIL"}]
    exit [expr {!$ok}]
}
if {[llength $argv] != 6} {
    puts stderr "usage: tclsh tests/constraint_interp.tcl LIB NETLIST CELLDIR CELL CORNER RUNDIR\n       tclsh tests/constraint_interp.tcl -judge LIB CELL MEASURED.tsv RUNDIR"
    exit 2
}
lassign $argv lib netlist celldir name cname dir
# any error of the runs: did not run (2), never a point beyond (1)
if {[catch {
    set corner [bench::corner $cname]
    char::use $celldir $name
    if {[dict get $char::cell kind] ne "flipflop"} { bench::fail "$name is not a flip-flop" }
    if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
    bench::rundir $dir
    file delete [file join $dir constraint_interp.tsv] [file join $dir measured.tsv]
    char::ff_roles
    set clk [char::ff_pin clock]
    set datapins [concat [char::ff_pin data] [char::ff_pin comps]]

    # the tables: {kind pin e} -> {idx1 idx2 rows} (ns)
    set g [liberty::parse [liberty::cell_text $lib $name] $lib]
    set tables [read_tables $lib $name $datapins $clk]
    lassign [dict get $tables [list setup [char::ff_pin data] rise]] idx1 idx2
    dict for {k t} $tables {
        if {[lindex $t 0] ne $idx1 || [lindex $t 1] ne $idx2} { bench::fail "$lib: $name $k: another index than the others" }
    }
    proc mids {idx} {
        lmap a [lrange $idx 0 end-1] b [lrange $idx 1 end] { format %.6g [expr {($a + $b) / 2.0}] }
    }
    set sds [mids $idx1]; set scs [mids $idx2]

    # a pin's own edge when the next_state pin's is E
    proc pin_edge {p e} { expr {$p eq [char::ff_pin data] ? $e : [char::ff_other $e]} }
    # x (the next_state pin's constraint) at which pin P's constraint is V:
    # the data pins' driving cells' inputs are stepped together
    proc x_of {kind p e sd v} {
        set keys [char::ff_data_keys $e $sd]
        set off [expr {[char::ff_delay [dict get $keys $p]] - [char::ff_delay [dict get $keys [char::ff_pin data]]]}]
        expr {$kind eq "setup" ? $v + $off : $v - $off}
    }
    proc ::point_bracket {kind e sd sc} {
        global datapins span
        span_bracket [lmap p $datapins { x_of $kind $p $e $sd [table_at $kind $p [pin_edge $p $e] $sd $sc] }] $span
    }

    # the runs: states, driving cells, references (long enough for the
    # table's slowest CLK->output at the references' load)
    set t0 [clock milliseconds]
    char::ff_states $dir $corner $netlist
    char::ff_tune $dir $corner $netlist $scs $sds rise
    set long 0
    foreach o [char::ff_outputs] {
        foreach t [liberty::groups [liberty::group $g pin $o] timing] {
            if {[liberty::attr $t related_pin] ne $clk} continue
            foreach e {rise fall} {
                lassign [liberty::table [lindex [liberty::groups $t cell_$e] 0]] - li d
                lassign [liberty::table [lindex [liberty::groups $t ${e}_transition] 0]] - - tt
                foreach drow $d trow $tt {
                    foreach l $li dv $drow tv $trow {
                        if {$l <= $char::cons_load} { set long [expr {max($long, 1.2e-9 * ($dv + 2 * $tv))}] }
                    }
                }
            }
        }
    }
    if {$long == 0} { bench::fail "$lib: $name has no CLK->output table at or below $char::cons_load pF" }
    char::ff_refs $dir $corner $netlist [lmap s $scs { list $clk rise $s }] $long
    set pts {}
    foreach sd $sds { foreach sc $scs { lappend pts [list $sd $sc] } }
    set res [char::ff_setup_hold $dir $corner $netlist $pts ::point_bracket 0 0]

    set rows [list [join {kind pin edge related data_slew_ns clock_slew_ns status measured_ns} \t]]
    foreach pt $pts {
        lassign $pt sd sc
        foreach kind {setup hold} {
            foreach e {rise fall} {
                set r [dict get $res [list $kind $e $sd $sc]]
                set status [dict get $r status]
                foreach p $datapins {
                    set m [if {$status eq "above"} { string cat - } { format %.9f [expr {[dict get $r value $p] * 1e9}] }]
                    lappend rows [join [list $kind $p [pin_edge $p $e] $clk $sd $sc $status $m] \t]
                }
            }
        }
    }
} err]} { bench::fail $::errorInfo }
set measured [file join $dir measured.tsv]
set fh [open $measured w]; puts $fh [join $rows \n]; close $fh
puts "$name constraints between the points of $lib, corner $cname: [llength $pts] points, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
if {[catch {judge $lib $name $measured $dir} ok]} { bench::fail $ok }
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
