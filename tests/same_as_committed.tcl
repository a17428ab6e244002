# A view this run built must equal, byte for byte, the committed file:
# the same sources give the same Liberty, LEF, datasheet and picture.
#   tclsh tests/same_as_committed.tcl ?-files? BUILT=COMMITTED_PATH...
# The committed file is read from git (HEAD); with -files, from the file
# COMMITTED_PATH. Exit 0: all equal; 1: one differs; 2: a file missing or
# not committed.
proc bytes {channel} {
    fconfigure $channel -translation binary
    set b [read $channel]; close $channel; return $b
}
set files [expr {[lindex $argv 0] eq "-files"}]
if {$files} { set argv [lrange $argv 1 end] }
if {![llength $argv]} { puts stderr "usage: tclsh tests/same_as_committed.tcl ?-files? BUILT=COMMITTED_PATH..."; exit 2 }
set ok 1
foreach pair $argv {
    lassign [split $pair =] built path
    set from [expr {$files ? $path : "|git cat-file blob HEAD:$path"}]
    if {[catch {bytes [open $from r]} committed]} {
        puts "$path: [expr {$files ? "cannot read" : "not committed"}] ($committed)"; exit 2
    }
    if {[catch {bytes [open $built r]} fresh]} { puts "$built: not built ($fresh)"; exit 2 }
    if {$fresh eq $committed} { puts "ok $path: same bytes as $built"; continue }
    set ok 0
    set a [split $committed \n]; set b [split $fresh \n]
    set i 0
    while {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    puts "FAIL $path differs from $built at line [expr {$i+1}] ([string length $fresh] bytes, committed [string length $committed]):"
    puts "  committed '[string range [lindex $a $i] 0 200]'\n  this run  '[string range [lindex $b $i] 0 200]'"
}
exit [expr {!$ok}]
