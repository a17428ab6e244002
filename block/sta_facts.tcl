# OpenSTA: sign-off facts of a routed block at one corner, one
# "key value..." line each, for tests/block_sta.tcl and
# tests/block_signoff.tcl to judge.
#
#   env BLOCK_LIBS="kit.lib ours.lib" BLOCK_NETLIST=6_final.v BLOCK_SPEF=typ.spef \
#       BLOCK_SDC=6_final.sdc BLOCK_TOP=spine BLOCK_MASTERS="a b" BLOCK_VDDH=3.3 \
#       BLOCK_READBACK=readback.sdc BLOCK_REPORT=report.txt \
#       sta -no_init -exit block/sta_facts.tcl
#
#   liberty FILE                     each Liberty file read
#   voltage_map FILE SUPPLY V        the rails each declares
#   spef FILE
#   vddh V set|none                  the corner's VDDH, set on the net VDDH
#                                    (set_voltage), or none: no such net
#   port input|output NAME           the top ports
#   period CLOCK NS / setup_wns NS / hold_wns NS
#   unannotated N / partially_unannotated N    driven nets without SPEF parasitics
#   max_slew_violations N / max_cap_violations N / max_fanout_violations N
#                                    against the Liberty's limits
#   checked MASTER PIN N TOTAL       input pins (not clocks) of BLOCK_MASTERS
#                                    instances that are timed, of TOTAL
# BLOCK_READBACK: the constraints in force, as OpenSTA writes them back
# (write_sdc) after reading BLOCK_SDC. BLOCK_REPORT: the reports, for the reader.
foreach lib $::env(BLOCK_LIBS) {
    read_liberty $lib
    puts "liberty $lib"
    set fh [open $lib]; set text [read $fh]; close $fh
    foreach {- supply v} [regexp -all -inline {voltage_map\s*\(\s*(\w+)\s*,\s*([-+.0-9eE]+)\s*\)} $text] {
        puts "voltage_map $lib $supply $v"
    }
}
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
read_spef $::env(BLOCK_SPEF)
puts "spef $::env(BLOCK_SPEF)"
read_sdc $::env(BLOCK_SDC)

# set_voltage would set the global voltage too: the net's alone here
set vddh $::env(BLOCK_VDDH)
set net [get_nets -quiet VDDH]
if {$net ne ""} {
    foreach mm {max min} { sta::set_voltage_net $net $mm $vddh }
    puts "vddh $vddh set"
} else {
    puts "vddh $vddh none"
}
write_sdc -no_timestamp $::env(BLOCK_READBACK)

foreach dir {input output} {
    foreach port [all_${dir}s] { puts "port $dir [get_full_name $port]" }
}
foreach clk [get_clocks *] {
    puts "period [get_full_name $clk] [get_property $clk period]"
}
puts "setup_wns [sta::worst_slack -max]"
puts "hold_wns [sta::worst_slack -min]"

# drivers left without parasitics, listed one space in (their loads two);
# a top port is a driver too. An output pin with no net (an unused QN, a
# CTS dummy load) has nothing to annotate and is not counted.
sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
set kind unannotated
set count {unannotated 0 partially_unannotated 0}
foreach line [split $ann \n] {
    if {[regexp {Found \d+ partially unannotated} $line]} { set kind partially_unannotated; continue }
    if {[regexp {^Found } $line] || [string trim $line] eq "" || [string match "  *" $line]} continue
    set pin [get_pins -quiet [string trim $line]]
    if {$pin eq "" || [$pin net] ne "NULL"} { dict incr count $kind }
}
dict for {kind n} $count { puts "$kind $n" }

# the limit report first: max_fanout_violation_count crashes OpenSTA 3.1.0
# unless a fanout check has run
sta::with_output_to_variable limits { report_check_types -max_slew -max_capacitance -max_fanout -violators }
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

foreach master $::env(BLOCK_MASTERS) {
    set insts [get_cells -hierarchical -filter "ref_name == $master"]
    set timed {}; set total {}
    foreach inst $insts {
        foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
            if {[get_property $pin is_clock]} continue
            set name [get_property $pin lib_pin_name]
            dict incr total $name
            set slack [get_property $pin slack_max]
            if {[string is double -strict $slack] && abs($slack) < 1e29} { dict incr timed $name }
        }
    }
    dict for {name n} $total {
        puts "checked $master $name [expr {[dict exists $timed $name] ? [dict get $timed $name] : 0}] $n"
    }
}

sta::with_output_to_variable paths {
    report_checks -path_delay max -group_path_count 3
    report_checks -path_delay min
}
set fh [open $::env(BLOCK_REPORT) w]
puts $fh "$limits\n$paths"
close $fh
