# Test CELL.datasheet, second half (tests/same_as_committed.tcl compares
# the page and the picture with the committed ones): the page is complete
# and shows a small PNG picture.
#
#   tclsh tests/datasheet_check.tcl PAGE.md PICTURE.png
lassign $argv page png
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }
proc slurp {f {binary 0}} {
    if {![file exists $f]} { return "" }
    set fh [open $f]
    if {$binary} { fconfigure $fh -translation binary } else { fconfigure $fh -encoding utf-8 }
    set t [read $fh]; close $fh; return $t
}

set md [slurp $page]
if {$md eq ""} { bad "$page: not written" }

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

# the picture: linked by the name it is committed under, a PNG, small
set name [file rootname [file tail $page]].png
if {[string first "]($name)" $md] < 0} { bad "the page does not show $name" }
set p [slurp $png 1]
if {[string range $p 0 7] ne "\x89PNG\r\n\x1a\n"} { bad "$png: missing or not a PNG" }
if {[string length $p] > 150000} { bad "$png: [string length $p] bytes, more than 150 kB to commit" }

if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "$page: complete ([string length $p] byte picture)"
