# OpenSTA on dtsaff_1 between kit cells, per corner (issue 2, 4b).
#
#   tclsh tests/sta_arc.tcl RUNDIR NETLIST.v CORNER=LIB=KITLIB=CLKQ.tsv...
#
# NETLIST.v (tests/fixtures/char/sta_arc.v): u_sa clocked through a kit
# buffer, fed by a kit flop (Q to INP, Q_N to INN), Q through a kit
# inverter into a kit flop; u_pt alone between ports. Requires, per corner:
#   - sta runs with no warning or error;
#   - report_checks through u_sa/Q shows the clock through u_clkbuf into
#     u_sa/CLK, the CLK->Q arc of u_sa and a slack;
#   - report_checks to u_sa/INP shows a setup check ("library setup time")
#     against u_sa/CLK;
#   - u_pt's CLK->Q, rising and falling, at the direct bench's CLK slew and
#     load (CLKQ.tsv of sim/decide.tcl), within 3 % of the bench.

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tests/sta_arc.tcl RUNDIR NETLIST.v CORNER=LIB=KITLIB=CLKQ.tsv..."
    exit 2
}
set corners [lassign $argv dir verilog]
file mkdir $dir
set ok 1
proc bad {msg} { global ok; puts "FAIL: $msg"; set ok 0 }

proc read_tsv {f} {
    if {![file readable $f]} { return {} }
    set fh [open $f]; set d {}
    foreach l [split [string trim [read $fh]] \n] { dict set d {*}[split $l \t] }
    close $fh
    return $d
}

foreach c $corners {
    lassign [split $c =] corner lib kitlib clkq
    puts "== $corner: $lib with $kitlib"
    set bench [read_tsv $clkq]
    set missing [lmap k {clk_slew_ns load_pf clk_q_rise_ps clk_q_fall_ps} {
        if {[dict exists $bench $k]} continue; set k
    }]
    if {[llength $missing]} { bad "$clkq: no $missing (did the decision bench run?)"; continue }
    set script [file join $dir $corner.sta]
    set fh [open $script w]
    puts $fh "read_liberty [file normalize $kitlib]
read_liberty [file normalize $lib]
read_verilog [file normalize $verilog]
link_design sta_arc
create_clock -name clk -period 5 \[get_ports clk\]
create_clock -name clk_pt -period 5 \[get_ports clk_pt\]
set_propagated_clock \[all_clocks\]
set_input_delay 0 -clock clk \[get_ports {d rst_n}\]
set_input_delay 0 -clock clk_pt \[get_ports {inp_pt inn_pt}\]
set_input_transition [dict get $bench clk_slew_ns] \[get_ports clk_pt\]
set_load [dict get $bench load_pf] \[get_ports {q_pt qn_pt}\]
puts \"=== path through u_sa/Q\"
report_checks -through \[get_pins u_sa/Q\] -format full_clock_expanded -fields {slew cap} -digits 4
puts \"=== setup check at u_sa/INP\"
report_checks -to \[get_pins u_sa/INP\] -format full_clock_expanded -digits 4
puts \"=== u_pt arc\"
report_dcalc -from \[get_pins u_pt/CLK\] -to \[get_pins u_pt/Q\] -digits 4"
    close $fh
    set rc [catch {exec sta -no_init -no_splash -exit $script 2>@1} out]
    puts $out
    if {$rc} { bad "$corner: sta exited with an error" }
    foreach l [split $out \n] {
        if {[regexp -nocase {warning|error} $l]} { bad "$corner: $l" }
    }
    array unset part
    foreach p [split [string map {"=== " \x01} $out] \x01] {
        set part([lindex [split $p \n] 0]) $p
    }
    set absent [lmap head {{path through u_sa/Q} {setup check at u_sa/INP} {u_pt arc}} {
        if {[info exists part($head)]} continue; set head
    }]
    if {[llength $absent]} { bad "$corner: no report [join $absent {, }]"; continue }
    set p $part(path through u_sa/Q)
    # launch: the clock through the buffer straight into u_sa/CLK, then Q
    foreach re {{u_clkbuf/X \(sg13g2_buf_2\)\n[^\n]*\^ u_sa/CLK \(dtsaff_1\)\n[^\n]*[v^] u_sa/Q \(dtsaff_1\)}
            {slack \((MET|VIOLATED)\)}} {
        if {![regexp $re $p]} { bad "$corner: the path through u_sa/Q lacks /$re/" }
    }
    set p $part(setup check at u_sa/INP)
    foreach re {{Endpoint: u_sa \(rising edge-triggered flip-flop} {u_sa/INP \(dtsaff_1\)} {u_sa/CLK \(dtsaff_1\)} {library setup time}} {
        if {![regexp $re $p]} { bad "$corner: the check at u_sa/INP lacks /$re/" }
    }
    set p $part(u_pt arc)
    foreach edge {rise fall} sym {{\^} v} {
        # (non-greedy throughout: each number ends at its line's end)
        set re "CLK \\^ -> Q $sym\\n.*?input_net_transition = (\[0-9.\]+)\\n.*?total_output_net_capacitance = (\[0-9.\]+)\\n.*?Delay = (\[0-9.\]+)\\n"
        if {![regexp $re $p -> slew cap delay]} { bad "$corner: no u_pt CLK->Q $edge delay"; continue }
        set ref [expr {[dict get $bench clk_q_${edge}_ps] / 1000.0}]
        set err [expr {$delay / $ref - 1}]
        puts [format "%s: u_pt CLK->Q %s at slew %s ns, load %s pF: STA %.4f ns, bench %.4f ns, %+.2f %%" \
            $corner $edge $slew $cap $delay $ref [expr {100 * $err}]]
        if {abs($slew - [dict get $bench clk_slew_ns]) > 1e-4 || abs($cap - [dict get $bench load_pf]) > 1e-4} {
            bad "$corner: STA's arc is not at the bench's slew and load"
        }
        if {abs($err) > 0.03} { bad "$corner: CLK->Q $edge differs from the bench by more than 3 %" }
    }
}
puts [expr {$ok ? "PASS" : "FAIL"}]
exit [expr {!$ok}]
