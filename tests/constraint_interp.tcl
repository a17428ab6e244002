# Setup and hold of a flip-flop between the points of its Liberty tables,
# measured with the characterisation's own code (char/ff_cons.tcl), against
# the tables' bilinear interpolation, as STA tools read them.
#
#   tclsh tests/constraint_interp.tcl LIB NETLIST CELLDIR CELL CORNER RUNDIR
#
# The points: the middle of every interval of the tables' data slew index,
# with the middle of every interval of their clock slew index (a 5 x 5
# table gives 16). At each point, for both data edges, setup and hold of
# the next_state pin and its complements (char/ff.tcl's definitions). A
# point fails when its measured constraint is more than 5 ps above the
# interpolation (the unsafe side). The bisection's bracket spans every data
# pin's interpolation +-8 ps and does not grow: an answer above it fails,
# one below it is safe (its value is then that of the lowest passing run,
# a bound). Runs in RUNDIR; writes RUNDIR/constraint_interp.tsv.
# Exit 0: every point within; 1: some point beyond; 2: did not run.

set root [file join [file dirname [info script]] ..]
source [file join $root char common.tcl]
source [file join $root char ff.tcl]

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh tests/constraint_interp.tcl LIB NETLIST CELLDIR CELL CORNER RUNDIR"
    exit 2
}
lassign $argv lib netlist celldir name cname dir
set margin 5e-12
set span 8e-12
set corner [bench::corner $cname]
char::use $celldir $name
if {[dict get $char::cell kind] ne "flipflop"} { bench::fail "$name is not a flip-flop" }
if {![file readable $netlist]} { bench::fail "$netlist: cannot read the netlist" }
bench::rundir $dir
file delete [file join $dir constraint_interp.tsv]
char::ff_roles
set clk [char::ff_pin clock]
set datapins [concat [char::ff_pin data] [char::ff_pin comps]]

# the tables: {kind pin e} -> {idx1 idx2 rows} (ns)
set g [liberty::parse [liberty::cell_text $lib $name] $lib]
set tables {}
foreach p $datapins {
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
lassign [dict get $tables [list setup [char::ff_pin data] rise]] idx1 idx2
dict for {k t} $tables {
    if {[lindex $t 0] ne $idx1 || [lindex $t 1] ne $idx2} { bench::fail "$lib: $name $k: another index than the others" }
}
proc mids {idx} {
    lmap a [lrange $idx 0 end-1] b [lrange $idx 1 end] { format %.6g [expr {($a + $b) / 2.0}] }
}
set sds [mids $idx1]; set scs [mids $idx2]

# the value of table {kind pin e} at (sd, sc), s
proc table_at {kind p e sd sc} {
    global tables
    lassign [dict get $tables [list $kind $p $e]] i1 i2 rows
    expr {[char::interp2 $i1 $i2 $rows $sd $sc] * 1e-9}
}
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
    set xs [lmap p $datapins { x_of $kind $p $e $sd [table_at $kind $p [pin_edge $p $e] $sd $sc] }]
    list [expr {[tcl::mathfunc::min {*}$xs] - $span}] [expr {[tcl::mathfunc::max {*}$xs] + $span}]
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

set ok 1
set rows [list [join {kind pin edge data_slew_ns clock_slew_ns table_ns measured_ns beyond_ps verdict} \t]]
foreach pt $pts {
    lassign $pt sd sc
    foreach kind {setup hold} {
        foreach e {rise fall} {
            set r [dict get $res [list $kind $e $sd $sc]]
            set status [dict get $r status]
            foreach p $datapins {
                set pe [pin_edge $p $e]
                set tv [table_at $kind $p $pe $sd $sc]
                if {$status eq "above"} {
                    set mv -; set over -
                    set verdict "FAIL: above the bracket, more than [bench::ps $span] ps beyond"
                } else {
                    set m [dict get $r value $p]
                    set mv [format %.5f [expr {$m * 1e9}]]
                    set over [bench::ps [expr {$m - $tv}]]
                    set verdict [expr {$m - $tv > $margin ? "FAIL" : ($status eq "below" ? "ok (below the bracket)" : "ok")}]
                }
                if {[string match FAIL* $verdict]} { set ok 0 }
                lappend rows [join [list $kind $p $pe $sd $sc [format %.5f [expr {$tv * 1e9}]] $mv $over $verdict] \t]
            }
        }
    }
}
set fh [open [file join $dir constraint_interp.tsv] w]; puts $fh [join $rows \n]; close $fh
puts "$name constraints between the points of $lib, corner $cname: [llength $pts] points, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
puts "fails where measured - table > [bench::ps $margin] ps"
puts [join $rows \n]
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
