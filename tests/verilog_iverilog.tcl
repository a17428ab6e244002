# Test verilog.iverilog: Icarus compiles the library's Verilog alone and
# beside the kit's (no clash of module or primitive names), and the
# testbench finds every check met.
#
#   tclsh tests/verilog_iverilog.tcl RUN_DIR LIB.v KIT_CELLS.v KIT_UDP.v TB.v...
#
# Each testbench prints "FAIL: ..." per miss and ends with
# "tb: N checks, 0 failures" when all are met.
#
# The one warning allowed is Icarus saying it does not run timing checks
# ($setuphold): every other warning or error fails, except those Icarus
# gives on the kit's own files (its "ifnone with an edge-sensitive path").
lassign $argv run lib kitv kitudp
set tbs [lrange $argv 4 end]
file mkdir $run
set errors 0
proc bad {msg} { global errors; puts "FAIL: $msg"; incr errors }

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    puts "$ [join $args]"
    return [list $rc $out]
}

proc compile_check {tag args} {
    global kitv kitudp
    lassign [run iverilog -gspecify -Wall {*}$args] rc out
    if {$rc} { bad "$tag: iverilog exited $rc" }
    foreach l [split $out \n] {
        if {$l eq "" || [string match "*warning: Timing checks are not supported.*" $l]} continue
        if {[string match $kitv:* $l] || [string match $kitudp:* $l]} continue
        bad "$tag: $l"
    }
}

# Icarus never fires $setuphold: check the text of dtsaff_1 instead, both
# data edges of INP and INN against the rising CLK, reporting to the notifier
set fh [open $lib]; set text [read $fh]; close $fh
if {![regexp {\nmodule dtsaff_1 .*?\nendmodule} $text text]} { bad "$lib: no module dtsaff_1" }
foreach pin {INP INN} {
    foreach edge {posedge negedge} {
        if {![regexp "\\\$setuphold \\(posedge CLK, $edge $pin, \[^;\]*notifier" $text]} {
            bad "no \$setuphold (posedge CLK, $edge $pin, ...) with the notifier"
        }
    }
}

compile_check "with the kit" -o [file join $run kit.vvp] $kitudp $kitv $lib
if {![llength $tbs]} { bad "no testbench" }
foreach tb $tbs {
    set vvp [file join $run [file rootname [file tail $tb]].vvp]
    set before $errors
    compile_check $tb -o $vvp $lib $tb
    if {$errors > $before} continue
    lassign [run vvp -n $vvp] rc out
    puts $out
    if {$rc} { bad "$tb: vvp exited $rc" }
    foreach l [split $out \n] { if {[string match FAIL:* $l]} { incr errors } }
    # the testbench must have run to its end with a real number of checks
    if {![regexp {tb: (\d+) checks, 0 failures} $out -> n] || $n < 10} {
        bad "$tb: did not finish with all of its checks met"
    }
}
if {$errors} { puts "$errors fault(s)"; exit 1 }
puts "Verilog checks met"
