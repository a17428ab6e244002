# Judge a damaged copy of a cell (mk/damage.mk) from the logs its checks
# left: which check caught the damage.
#
#   tclsh tests/damage_caught.tcl drc RULE DRC.OUT
#   tclsh tests/damage_caught.tcl clean DRC.OUT
#   tclsh tests/damage_caught.tcl caught ?-ports LAYOUT.mag NETLIST CELL? KLAYOUT.LOG NETGEN.REPORT ?EQUIV.OUT?
#   tclsh tests/damage_caught.tcl same ?-ports LAYOUT.mag NETLIST CELL? KLAYOUT.LOG NETGEN.REPORT EQUIV.OUT
#   tclsh tests/damage_caught.tcl agree EQUIV.OUT
#
# DRC.OUT is tests/kit_drc.tcl's output, ending "kit_drc.tcl exit status
# N"; EQUIV.OUT sim/equiv.tcl's, ending "equiv.tcl exit status N"; the
# LVS reports are read by tests/lvs_result.tcl, with -ports the layout's
# port order against NETLIST's .SUBCKT CELL line as well (another order is
# a mismatch of each runner's LVS).
#   drc     the kit DRC failed naming RULE and no other rule
#   clean   the kit DRC passed (the same edge at exactly the minimum)
#   caught  both LVS runners found a mismatch and, given EQUIV.OUT, the
#           extracted simulation differs from the Verilog model
#   same    both LVS runners match and the simulation agrees (the copy
#           without damage)
#   agree   the simulation agrees (two inputs exchanged that keep the
#           logic: LVS, which compares the wiring, may differ)
# Exit 0: met; 1: a check missed the damage (or, for same, saw one);
# 2: a log is missing or a check did not run.
set here [file dirname [info script]]
proc slurp {f} {
    if {[catch {open $f} fh]} { puts "no result: $f: cannot read"; exit 2 }
    set t [read $fh]; close $fh; return $t
}
proc status {text tool f} {
    if {![regexp "$tool exit status (\\S+)\\s*\$" $text -> rc]} { puts "no result: $f: no exit status of $tool"; exit 2 }
    return $rc
}

# "a", "a and b", "a, b and c"
proc listing {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# kit DRC: {status rules} of DRC.OUT, rules a dict rule -> markers
proc drc {f} {
    set text [slurp $f]
    set rc [status $text kit_drc.tcl $f]
    set rules {}
    foreach {- r n} [regexp -all -line -inline {^  (\S+): (\d+)$} $text] { dict set rules $r $n }
    if {$rc ni {0 1}} { puts "no result: the kit DRC did not run (exit $rc):\n$text"; exit 2 }
    list $rc $rules
}

# LVS: match or mismatch of one runner
proc lvs {tool report} {
    global here ports
    set rc [catch {exec tclsh [file join $here lvs_result.tcl] $tool $report mismatch {*}$ports 2>@1} out opts]
    set ec [expr {$rc ? [dict get $opts -errorcode] : {}}]
    set code [expr {!$rc ? 0 : [lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "none"}]
    set out [regsub {\nchild process exited abnormally$} $out {}]
    if {$code ni {0 1}} { puts "no result: $out"; exit 2 }
    # what each runner's LVS said (with -ports: the report and the port
    # order), then its outcome
    set got [expr {$code == 0 ? "mismatch" : "match"}]
    foreach l [split $out \n] {
        if {![regexp {^(klayout|netgen): (match|mismatch) \(want} $l]} { puts "  $l" }
    }
    puts "  $tool LVS: $got"
    return $got
}

# extracted simulation: {agree N} or {differ "K/N"}
proc sim {f} {
    set text [slurp $f]
    set rc [status $text equiv.tcl $f]
    if {$rc == 0 && [regexp {agree on all (\d+) samples} $text -> n]} { return [list agree $n] }
    if {$rc == 1 && [regexp {(\d+) of (\d+) samples do not agree} $text -> k n]} { return [list differ $k/$n] }
    puts "no result: the extracted simulation did not run (exit $rc):\n[string range $text end-1500 end]"
    exit 2
}

set mode [lindex $argv 0]
set ports {}
if {$mode in {caught same} && [lindex $argv 1] eq "-ports"} {
    set ports [lrange $argv 1 4]
    set argv [lreplace $argv 1 4]
    if {[llength $ports] != 4} { puts "usage: -ports LAYOUT.mag NETLIST CELL"; exit 2 }
}
switch -- $mode {
    drc {
        lassign $argv - rule f
        lassign [drc $f] rc rules
        if {$rc == 1 && [dict keys $rules] eq [list $rule]} {
            set n [dict get $rules $rule]
            puts "caught by kit DRC rule $rule ($n marker[expr {$n == 1 ? "" : "s"}])"
            exit 0
        }
        puts "FAIL: not caught by kit DRC rule $rule alone: [expr {$rc ? "rules [dict keys $rules]" : "the kit DRC passed"}]"
        exit 1
    }
    clean {
        lassign $argv - f
        lassign [drc $f] rc rules
        if {$rc == 0 && ![dict size $rules]} { puts "kit DRC clean: every space at exactly its minimum passes"; exit 0 }
        puts "FAIL: kit DRC at exactly the minimum: [expr {[dict size $rules] ? "rules $rules" : "failed"}]"
        exit 1
    }
    caught - same {
        lassign $argv - klog nreport elog
        set got [dict create "KLayout LVS" [lvs klayout $klog] netgen [lvs netgen $nreport]]
        if {$elog ne ""} {
            lassign [sim $elog] verdict n
            dict set got "the extracted simulation" [expr {$verdict eq "differ" ? "mismatch" : "match"}]
        } elseif {$mode eq "same"} {
            puts "usage: tclsh tests/damage_caught.tcl same ?-ports LAYOUT.mag NETLIST CELL? KLAYOUT.LOG NETGEN.REPORT EQUIV.OUT"; exit 2
        }
        set hit [dict keys [dict filter $got value mismatch]]
        set missed [dict keys [dict filter $got value match]]
        set says [expr {$elog eq "" ? "" : $verdict eq "differ" ? ": $n samples differ" : ": all $n samples agree"}]
        if {$mode eq "caught"} {
            if {[llength $missed]} {
                puts "FAIL: not caught by [listing $missed][expr {[llength $hit] ? " (caught by [listing $hit])" : ""}]$says"
                exit 1
            }
            puts "caught by [listing $hit]$says"
            exit 0
        }
        if {[llength $hit]} { puts "FAIL: [listing $hit] found a difference$says"; exit 1 }
        puts "unchanged for [listing $missed]$says"
        exit 0
    }
    agree {
        lassign [sim [lindex $argv 1]] verdict n
        if {$verdict eq "differ"} { puts "FAIL: the extracted simulation differs from the model: $n samples"; exit 1 }
        puts "the extracted simulation agrees with the model: all $n samples"
        exit 0
    }
    default {
        puts "usage: tclsh tests/damage_caught.tcl drc RULE DRC.OUT | clean DRC.OUT |\
            caught|same ?-ports LAYOUT.mag NETLIST CELL? KLAYOUT.LOG NETGEN.REPORT ?EQUIV.OUT? | agree EQUIV.OUT"
        exit 2
    }
}
