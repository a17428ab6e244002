# Magic's netlist with parasitics: the subcircuit has the CDL's ports in
# the CDL's order (benches instantiate it by position), as many
# transistors as the CDL, all kit models, and parasitic capacitors.
#   tclsh tests/pex_netlist.tcl CELL PEX.spice CELL.cdl
# Exit 0: met; 1: not met; 2: a file unreadable.
if {[llength $argv] != 3} { puts stderr "usage: tclsh tests/pex_netlist.tcl CELL PEX.spice CELL.cdl"; exit 2 }
lassign $argv cell pex cdl
proc subckt {file cell} {
    if {[catch {open $file} fh]} { puts "could not run: $file: cannot read"; exit 2 }
    set text [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        puts "FAIL: $file: no .subckt $cell"; exit 1
    }
    return [list $ports $text]
}
lassign [subckt $pex $cell] pports ptext
lassign [subckt $cdl $cell] cports ctext
set ndev [regexp -all -line {^X\S*\s.*\ssg13_(lv|hv)_(n|p)mos\s} $ptext]
set nother [regexp -all -line {^X} $ptext]
set ncap [regexp -all -line {^C\S*\s} $ptext]
set ncdl [regexp -all -line {^M\S*\s} $ctext]
puts "ports: $pports\ntransistors: $ndev extracted, $ncdl in the CDL; other instances: [expr {$nother-$ndev}]; capacitors: $ncap"
set faults {}
if {[join $pports] ne [join $cports]} { lappend faults "ports ($pports), the CDL's ($cports) in its order" }
if {$ndev != $ncdl} { lappend faults "$ndev transistors extracted, $ncdl in the CDL" }
if {$nother != $ndev} { lappend faults "[expr {$nother - $ndev}] instance(s) not of a kit transistor" }
if {$ncap == 0} { lappend faults "no parasitic capacitor" }
foreach f $faults { puts "FAIL: $f" }
exit [expr {[llength $faults] > 0}]
