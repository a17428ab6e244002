# A view this run built must equal, byte for byte, the committed file:
# the same sources give the same Liberty, LEF, datasheet and picture.
#   tclsh tests/same_as_committed.tcl BUILT=COMMITTED_PATH...
proc bytes {channel} {
    fconfigure $channel -translation binary
    set b [read $channel]; close $channel; return $b
}
set ok 1
foreach pair $argv {
    lassign [split $pair =] built path
    if {[catch {bytes [open "|git cat-file blob HEAD:$path" r]} committed]} {
        puts "FAIL $path: not committed ($committed)"; set ok 0; continue
    }
    set fresh [bytes [open $built r]]
    if {$fresh eq $committed} { puts "ok $path: same bytes as $built"; continue }
    set ok 0
    set a [split $committed \n]; set b [split $fresh \n]
    set i 0
    while {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    puts "FAIL $path differs from $built at line [expr {$i+1}]:"
    puts "  committed '[string range [lindex $a $i] 0 200]'\n  this run  '[string range [lindex $b $i] 0 200]'"
}
exit [expr {!$ok}]
