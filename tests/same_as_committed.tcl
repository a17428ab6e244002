# A view this run built must equal, byte for byte, the committed file:
# the same sources give the same Liberty and LEF.
#   tclsh tests/same_as_committed.tcl BUILT=COMMITTED_PATH...
set ok 1
foreach pair $argv {
    lassign [split $pair =] built path
    if {[catch {exec git show HEAD:$path} committed]} {
        puts "FAIL $path: not committed ($committed)"; set ok 0; continue
    }
    set fh [open $built]; set fresh [read $fh]; close $fh
    # exec drops the trailing newline that git show prints
    if {[string trimright $fresh \n] eq $committed} { puts "ok $path: same bytes as $built"; continue }
    set ok 0
    set a [split $committed \n]; set b [split $fresh \n]
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            puts "FAIL $path line [expr {$i+1}]:\n  committed '[lindex $a $i]'\n  this run  '[lindex $b $i]'"
            break
        }
    }
}
exit [expr {!$ok}]
