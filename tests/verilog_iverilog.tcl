# Test verilog.iverilog: Icarus compiles the library's Verilog alone and
# beside the kit's, and vvp loads both builds.
#
#   tclsh tests/verilog_iverilog.tcl RUN_DIR LIB.v KIT_CELLS.v KIT_UDP.v
#
# No module or primitive of LIB.v may have the name of one of the kit's.
# The one warning allowed is Icarus saying it does not run timing checks
# ($setuphold, $width...): every other warning or error fails, except
# those Icarus gives on the kit's own files (its "ifnone with an
# edge-sensitive path"). What the modules hold (ports, paths, checks,
# functions) is tests/verilog_liberty.tcl's to check.
# Exit 0: met; 1: not met; 2: could not run (a file missing, any error of
# this script).
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tests/verilog_iverilog.tcl RUN_DIR LIB.v KIT_CELLS.v KIT_UDP.v"
    exit 2
}
lassign $argv run lib kitv kitudp
foreach f [list $lib $kitv $kitudp] {
    if {![file readable $f]} { puts "could not run: $f: cannot read"; exit 2 }
}
file mkdir $run
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    puts "$ [join $args]"
    return [list $rc $out]
}

# Compile FILES into RUN_DIR/TAG.vvp and load it
proc build {tag args} {
    global kitv kitudp run
    set vvp [file join $run $tag.vvp]
    lassign [run iverilog -gspecify -Wall -o $vvp {*}$args] rc out
    if {$rc} { bad "$tag: iverilog exited $rc" }
    foreach l [split $out \n] {
        if {$l eq "" || [string match "*warning: Timing checks are not supported.*" $l]} continue
        if {[string match $kitv:* $l] || [string match $kitudp:* $l]} continue
        bad "$tag: $l"
    }
    if {$rc} return
    lassign [run vvp -n $vvp] rc out
    if {$rc} { bad "$tag: vvp exited $rc: $out" }
}

# module and primitive names of a file
proc names {file} {
    if {![file readable $file]} { bad "$file: cannot read"; return {} }
    set fh [open $file]; set text [read $fh]; close $fh
    lmap {- n} [regexp -all -inline -line {^\s*(?:module|primitive)\s+(\w+)} $text] { set n }
}
if {[catch {
    set ours [names $lib]
    if {![llength $ours]} { bad "$lib: no module" }
    set kit [concat [names $kitv] [names $kitudp]]
    foreach n $ours {
        if {$n in $kit} { bad "$lib: $n is also a name of the kit's" }
    }

    build alone $lib
    build with_kit $kitudp $kitv $lib
} err]} { puts "could not run: $err"; exit 2 }
if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "[llength $ours] module(s) and primitive(s) compile alone and beside the kit's"
