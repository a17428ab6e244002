# A cell's Verilog specify block against what the cell was measured to do
# (tests/remeasure.tcl's rows of unit -), not against the Liberty it was
# written from:
#   (IN +=> OUT), (IN -=> OUT), (IN => OUT): the measured timing_sense of
#     IN -> OUT, positive_unate, negative_unate, non_unate;
#   (posedge CLK => (OUT +: D)), negedge, - : CLK's measured capturing
#     edge (rise: posedge), OUT's measured timing_type (rising_edge) and
#     its level captured at every measured data state: D's (+) or its
#     inverse (-);
#   $setuphold (posedge CLK, ...): the measured capturing edge;
#   every measured arc has one path, every path a measured arc.
#
#   tclsh tests/verilog_behaviour.tcl LIB.v CELL MEASURED
#
# Exit 0: all agree; 1: a line "DISAGREE ..." for each that does not; 2:
# could not run (a file unreadable, no module CELL, no measured arc).

proc stop {msg} { puts stderr "error: $msg"; exit 2 }
if {[llength $argv] != 3} { stop "usage: tclsh tests/verilog_behaviour.tcl LIB.v CELL MEASURED" }
lassign $argv vfile cell mfile
set bad 0
proc disagree {msg} { global bad; incr bad; puts "DISAGREE $msg" }
proc ok {msg} { puts "agree    $msg" }

# measured rows of unit -: {entry pin related} -> value
if {[catch {open $mfile} fh]} { stop "$mfile: cannot read" }
set beh {}
foreach l [lrange [split [string trimright [read $fh] \n] \n] 1 end] {
    lassign [split $l \t] entry pin related edge point value unit
    if {$unit eq "-"} { dict set beh [list $entry $pin $related] $value }
}
close $fh

# the module's specify statements, one a line as flow/verilog.tcl writes them
if {[catch {open $vfile} fh]} { stop "$vfile: cannot read" }
set text [read $fh]; close $fh
if {![regexp -indices "\\nmodule\\s+$cell\\s*\\(" $text at]} { stop "$vfile: no module $cell" }
set body [string range $text [lindex $at 0] [string first "\nendmodule" $text [lindex $at 1]]]
set a [string first "\n\tspecify\n" $body]; set b [string first "\n\tendspecify" $body]
if {$a < 0 || $b < $a} { stop "$vfile: module $cell has no specify block" }
set spec [string range $body $a+10 $b]

set clocks {}
dict for {k v} $beh { if {[lindex $k 0] eq "clocked_on"} { dict set clocks [lindex $k 1] $v } }
proc edge_of {e} { expr {$e eq "posedge" ? "rise" : "fall"} }
# a measured state "INP&!INN" as pin -> 0|1
proc levels {state} {
    set out {}
    foreach lit [split $state &] { dict set out [string trimleft $lit !] [expr {![string match !* $lit]}] }
    return $out
}

set paths {}
foreach s [split $spec \n] {
    set s [string trim $s]
    if {[regexp {^\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)} $s -> e clk]} {
        if {![dict exists $clocks $clk]} { disagree "$s: $clk is not a measured clock"
        } elseif {[edge_of $e] ne [dict get $clocks $clk]} { disagree "$s: $e, measured capturing edge of $clk [dict get $clocks $clk]"
        } else { ok "$s: $e as measured" }
        continue
    }
    if {![regexp {^\((.*)\)\s*=} $s -> path]} continue
    if {[regexp {^(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([+-]):\s*(\w+)\s*\)$} $path -> e clk out pol d]} {
        lappend paths [list $out $clk]
        set what "($path)"
        if {![dict exists $clocks $clk]} { disagree "$what: $clk is not a measured clock"; continue }
        if {[edge_of $e] ne [dict get $clocks $clk]} { disagree "$what: $e, measured capturing edge of $clk [dict get $clocks $clk]" } else { ok "$what: $e as measured" }
        set tt [expr {[dict exists $beh [list timing_type $out $clk]] ? [dict get $beh [list timing_type $out $clk]] : "none"}]
        if {$tt ne "[expr {$e eq "posedge" ? "rising" : "falling"}]_edge"} { disagree "$what: measured timing_type of $clk -> $out $tt" }
        set n 0
        dict for {k v} $beh {
            lassign $k entry pin state
            if {$entry ne "captured" || $pin ne $out} continue
            incr n
            set lv [levels $state]
            if {![dict exists $lv $d]} { disagree "$what: the measured data state $state does not set $d"; continue }
            set want [expr {$pol eq "+" ? [dict get $lv $d] : ![dict get $lv $d]}]
            if {$want != $v} { disagree "$what: $out takes $pol$d = $want at $state, measured $v" } else { ok "$what: $out takes $pol$d = $v at $state as measured" }
        }
        if {!$n} { disagree "$what: no measured level of $out after $clk's edge" }
    } elseif {[regexp {^(\w+)\s*([+-]?)=>\s*(\w+)$} $path -> in pol out]} {
        lappend paths [list $out $in]
        set what "($path)"
        set want [dict get {+ positive_unate - negative_unate {} non_unate} $pol]
        set key [list timing_sense $out $in]
        if {![dict exists $beh $key]} { disagree "$what: no measured arc $in -> $out"
        } elseif {[dict get $beh $key] ne $want} { disagree "$what: polarity '$pol' is $want, measured [dict get $beh $key]"
        } else { ok "$what: $want as measured" }
    } else {
        disagree "($path): a path this check does not read"
    }
}
set arcs [lmap k [dict keys $beh] { expr {[lindex $k 0] eq "timing_sense" ? [lrange $k 1 2] : [continue]} }]
if {![llength $arcs]} { stop "$mfile: no measured arc of $cell" }
foreach a $arcs {
    set k [llength [lsearch -all -exact $paths $a]]
    if {$k != 1} { disagree "measured arc [lindex $a 1] -> [lindex $a 0]: $k specify paths" }
}
foreach p [lsort -unique $paths] {
    if {$p ni $arcs} { disagree "path [lindex $p 1] -> [lindex $p 0]: no measured arc" }
}
puts "$cell: [llength $paths] paths, [llength $arcs] measured arcs, $bad disagree"
exit [expr {$bad > 0}]
