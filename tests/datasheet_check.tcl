# Test CELL.datasheet: the page written again from the same figures is the
# committed one, it is complete, and its layout picture is committed and
# is the one rendered from the current layout.
#
#   tclsh tests/datasheet_check.tcl NEW.md COMMITTED.md BUILT.png COMMITTED.png
lassign $argv new committed built png
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }
proc slurp {f {binary 0}} {
    if {![file exists $f]} { return "" }
    set fh [open $f]
    if {$binary} { fconfigure $fh -translation binary } else { fconfigure $fh -encoding utf-8 }
    set t [read $fh]; close $fh; return $t
}

set md [slurp $new]
if {$md eq ""} { bad "$new: not written" }
if {![file exists $committed]} {
    bad "$committed: not committed"
} elseif {[slurp $committed] ne $md} {
    bad "$committed differs from the page written from the current figures ($new):"
    catch {exec diff $committed $new} d
    puts [regsub {\nchild process exited abnormally$} $d ""]
}

# complete: every section, a number in every cell of the figure table
foreach h {"## Function" "## Pins" "## Size" "## Figures beside"} {
    if {[string first $h $md] < 0} { bad "no section '$h'" }
}
foreach label {area "CLK->Q, Q rising" "CLK->Q, Q falling" "setup (" "hold (" "setup + hold" "energy per cycle" "leakage"} {
    set rows [lsearch -all -inline -glob [split $md \n] "| $label*"]
    if {[llength $rows] != 1} { bad "figure table: want one row '$label', found [llength $rows]"; continue }
    set cells [lrange [split [string trim [lindex $rows 0] "| "] |] 1 end-1]
    if {[llength $cells] < 2} { bad "row '$label': no figures" }
    foreach c $cells {
        if {![string is double -strict [string trim $c]]} { bad "row '$label': '[string trim $c]' is not a number" }
    }
}

# the picture: linked, committed, a PNG, small, the current layout's
set name [file tail $png]
if {[string first "]($name)" $md] < 0} { bad "the page does not show $name" }
set p [slurp $png 1]
if {[string range $p 0 7] ne "\x89PNG\r\n\x1a\n"} { bad "$png: missing or not a PNG" }
if {[string length $p] > 150000} { bad "$png: [string length $p] bytes, more than 150 kB to commit" }
if {$p ne [slurp $built 1]} { bad "$png is not the picture of the current layout ($built)" }

if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "$committed: complete and up to date ([string length $p] byte picture)"
