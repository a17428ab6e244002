# Setup and hold of a flip-flop between the points of its Liberty tables
# against the tables' bilinear interpolation, as STA tools read them: the
# constraints char/char.tcl measured at the middle of every interval of
# the data slew index with the middle of every interval of the clock slew
# index (a 5 x 5 table gives 16; char/ff.tcl's guard band, written to
# <char run>/centres.tsv), for both data edges, setup and hold of the
# next_state pin and its complements. A point fails when its measured
# constraint is more than 5 ps above the interpolation (the unsafe side),
# or was not found (above the bisection's bracket).
#
#   tclsh tests/constraint_interp.tcl LIB CELL MEASURED.tsv RUNDIR
#
# MEASURED.tsv: kind, pin, its edge, related pin, data and clock slew
# (ns), status ok, above or below the bracket, measured (ns, "-" above
# the bracket). Writes the verdicts to RUNDIR/constraint_interp.tsv.
# Exit 0: every point within; 1: some point beyond; 2: did not run.

set root [file join [file dirname [info script]] ..]
source [file join $root char common.tcl]

set margin 5e-12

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

# the value of table {kind pin e} at (sd, sc), s
proc table_at {kind p e sd sc} {
    global tables
    lassign [dict get $tables [list $kind $p $e]] i1 i2 rows
    expr {[char::interp2 $i1 $i2 $rows $sd $sc] * 1e-9}
}

# Judge the rows of MEASURED (a file as described above) against cell
# NAME of LIB; writes RUNDIR/constraint_interp.tsv; 1 when all within
proc judge {lib name measured dir} {
    global tables margin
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
            set verdict "FAIL: above the bracket (not found)"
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

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tests/constraint_interp.tcl LIB CELL MEASURED.tsv RUNDIR"
    exit 2
}
lassign $argv lib name measured dir
file mkdir $dir
file delete [file join $dir constraint_interp.tsv]
if {[catch {judge $lib $name $measured $dir} ok]} { bench::fail $ok }
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
