# Test robust.nokit: with PDK_ROOT at an empty folder (and, for the Tcl
# tools, unset) the flow and the tools that read the kit stop with an
# error saying "nokit: ...", and build nothing.
#
#   tclsh tests/robust_nokit.tcl RUN_DIR PYTHON CELLDIR CELL
#
# Run from the repository root.
lassign $argv run python celldir cell
file delete -force $run
set empty [file normalize [file join $run empty-kit]]
set build [file normalize [file join $run build]]
file mkdir $empty
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }

# env: "set VALUE" or "unset"; the command must exit nonzero saying nokit
proc expect_nokit {what env cmd} {
    global build
    # a make inside make: no jobserver or flags of the calling make
    set vars {MAKEFLAGS MFLAGS MAKELEVEL PDK_ROOT}
    set saved {}
    foreach v $vars {
        if {[info exists ::env($v)]} { dict set saved $v $::env($v); unset ::env($v) }
    }
    if {[lindex $env 0] eq "set"} { set ::env(PDK_ROOT) [lindex $env 1] }
    set rc [catch {exec {*}$cmd 2>@1} out]
    unset -nocomplain ::env(PDK_ROOT)
    dict for {v x} $saved { set ::env($v) $x }
    puts "--- $what (PDK_ROOT [expr {[lindex $env 0] eq "set" ? [lindex $env 1] : "unset"}])\n$out"
    if {!$rc} { bad "$what: exited 0 without the kit" }
    # "nokit:" as a word (the run folder's own path may hold "nokit")
    if {![regexp {(^|\s)nokit:} $out]} { bad "$what: no error saying nokit" }
    if {[file exists $build]} { bad "$what: made $build" }
}

expect_nokit "make gds" [list set $empty] [list make BUILD=$build PDK_ROOT=$empty gds]
expect_nokit "make (all)" [list set $empty] [list make BUILD=$build PDK_ROOT=$empty]
# the ngspice benches read $PDK_ROOT themselves
set cdl [file join $celldir $cell $cell.cdl]
foreach e [list [list set $empty] unset] {
    expect_nokit "char/char.tcl" $e [list tclsh char/char.tcl $cdl $celldir $cell typ [file join $build char]]
    expect_nokit "char/char.tcl -kit" $e [list tclsh char/char.tcl -kit nokit_cell typ [file join $build kitchar]]
    expect_nokit "tests/remeasure.tcl" $e [list tclsh tests/remeasure.tcl $cdl $celldir $cell typ [file join $build remeasure]]
}
# tools handed a kit file by make
expect_nokit "flow/abut.py" [list set $empty] [list $python flow/abut.py $cell $cdl \
    [file join $empty ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] [file join $build abut.gds]]
expect_nokit "flow/png.py" [list set $empty] [list $python flow/png.py $cell $cdl \
    [file join $empty ihp-sg13g2 libs.tech klayout tech sg13g2.lyp] [file join $build $cell.png]]
if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "every run without the kit stopped with nokit"
